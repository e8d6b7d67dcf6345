dc offset of z from vmid, both ranges, no signal
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {vdd}
Rrange range_source range_h 1k

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid)
op
let offset_h = 1e3*(v(z)-v(vmid))
set offset_h = $&offset_h
alter Vrange dc = 0
op
let offset_l = 1e3*(v(z)-v(vmid))
echo "z_offset_h_mv = $offset_h"
echo "z_offset_l_mv = $&offset_l"
.endc
.end
