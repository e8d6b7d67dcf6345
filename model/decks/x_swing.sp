charge at x and conductance of the section capacitor switches across the x swing, ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param span=0.45 rise=5u offset=5m follow_m=1 follow_l=1

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Cz z 0 2p

* x rises across the swing and falls back; the capacitor tap of an on section follows 5 mV below
* it, so its switch carries a channel current, and that of an off section stays at vmid as when
* held off
Vclamp x vmid pwl(0 {-span} {rise} {span} {2*rise} {-span})
Vtap_m ctap_m vmid pwl(0 {-follow_m*(span+offset)} {rise} {follow_m*(span-offset)} {2*rise} {-follow_m*(span+offset)})
Vtap_l ctap_l vmid pwl(0 {-follow_l*(span+offset)} {rise} {follow_l*(span-offset)} {2*rise} {-follow_l*(span+offset)})
Rrtap_m rtap_m vmid 1g
Rrtap_l rtap_l vmid 1g

* plots in order: range H, range M, range L
.control
set num_threads=1
save i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
set appendwrite
alterparam pick=0
alterparam follow_m=0
alterparam follow_l=0
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
alterparam pick=1
alterparam follow_m=1
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
alterparam pick=2
alterparam follow_l=1
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
.endc
.end
