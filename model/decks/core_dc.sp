dc current transfer of the core with x clamped to vmid, both ranges
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p
Vport y port 0

Xcore vdd vdd 0 port port x z z vrefy vmid ibias range_h rtap ctap core
Vclamp x vmid 0
Cz z 0 2p

* the network is left off, so its switch terminals see only their leakage path
Rtap rtap vmid 1g
Rctap ctap vmid 1g

.control
set num_threads=1
save i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
dc Imixer -5u 5u 0.25u
write core_dc.raw i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
set appendwrite
alterparam range=0
reset
dc Imixer -20u 20u 1u
write core_dc.raw i(vport) i(vclamp) v(port) v(vrefy) v(z) v(vmid)
.endc
.end
