charge at x and conductance of the section capacitor switches across the x swing, ranges H and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param span=0.45 rise=5u offset=5m follow=1

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Cz z 0 2p

* x rises across the swing and falls back; in range L the capacitor taps follow 5 mV below it,
* so each switch carries a channel current, and in range H they stay at vmid as when held off
Vclamp x vmid pwl(0 {-span} {rise} {span} {2*rise} {-span})
Vtap_m ctap_m vmid pwl(0 {-follow*(span+offset)} {rise} {follow*(span-offset)} {2*rise} {-follow*(span+offset)})
Vtap_l ctap_l vmid pwl(0 {-follow*(span+offset)} {rise} {follow*(span-offset)} {2*rise} {-follow*(span+offset)})
Rrtap_m rtap_m vmid 1g
Rrtap_l rtap_l vmid 1g

* plots in order: range H, range L
.control
set num_threads=1
save i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
set appendwrite
alterparam pick=0
alterparam follow=0
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
alterparam pick=2
alterparam follow=1
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
.endc
.end
