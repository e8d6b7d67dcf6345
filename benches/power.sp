quiescent power in each range, from a transient
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vsupply vdd supply 0
Vrange range_source 0 pwl(0 0 50u 0 50.001u {vdd})
Rrange range_source range_h 1k

* mixer present, no signal
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut supply 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 50n 100u uic
meas tran current_l avg i(vsupply) from=30u to=50u
meas tran current_h avg i(vsupply) from=80u to=100u
meas tran supply avg v(vdd) from=30u to=100u
let power_l = current_l*supply*1e3
let power_h = current_h*supply*1e3
echo "range_l_mw = $&power_l"
echo "range_h_mw = $&power_h"
.endc
.end
