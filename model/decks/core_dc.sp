dc current transfer of the core with x clamped to vmid, ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p
Vport y port 0

Xcore vdd vdd 0 port port x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Vclamp x vmid 0
Cz z 0 2p

* the network is left off, so the section taps see only their leakage path
Rrtap_m rtap_m vmid 1g
Rctap_m ctap_m vmid 1g
Rrtap_l rtap_l vmid 1g
Rctap_l ctap_l vmid 1g

.control
set num_threads=1
save i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
alterparam pick=0
reset
dc Imixer -5u 5u 0.25u
write core_dc.raw i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
set appendwrite
alterparam pick=1
reset
dc Imixer -10u 10u 0.5u
write core_dc.raw i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
alterparam pick=2
reset
dc Imixer -20u 20u 1u
write core_dc.raw i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
.endc
.end
