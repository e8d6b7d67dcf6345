thd at z, range H, 1 MHz at 80 % of full scale
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {vdd}
Rrange range_source range_h 1k

* mixer, 4 uA peak
Imixer vrefy y dc 0 sin(0 4u 1meg)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid)
tran 2n 13.1u 3u
let vout = v(z)-v(vmid)
write thd.raw vout
.endc
.end
