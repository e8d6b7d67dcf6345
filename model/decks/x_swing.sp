charge at x across the x swing and conductance of the section capacitor switches, ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param span=0.45 rise=5u offset=5m hold_m=1 hold_l=1

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Cz z 0 2p

* x rises across the swing and falls back; the capacitor tap of an on section is held 5 mV
* above vmid, so its switch carries a current of its own, and that of an off section is left
* to its clamp, which joins it to x
Vclamp x vmid pwl(0 {-span} {rise} {span} {2*rise} {-span})
Vtap_m held_m vmid dc {offset}
Vtap_l held_l vmid dc {offset}
Rhold_m held_m ctap_m {hold_m ? 1m : 1t}
Rhold_l held_l ctap_l {hold_l ? 1m : 1t}
Rrtap_m rtap_m vmid 1g
Rrtap_l rtap_l vmid 1g

* plots in order: range H, range M, range L
.control
set num_threads=1
save i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
set appendwrite
alterparam pick=0
alterparam hold_m=0
alterparam hold_l=0
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
alterparam pick=1
alterparam hold_m=1
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
alterparam pick=2
alterparam hold_l=1
reset
tran 10n 10u 0 10n
write x_swing.raw i(vclamp) i(vtap_m) i(vtap_l) v(x) v(vmid) v(ctap_m) v(ctap_l)
.endc
.end
