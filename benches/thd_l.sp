thd at z, range L, 100 kHz at 80 % of full scale
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 0
Rrange range_source range_h 1k

* mixer, 16 uA peak, plus a dc current at y in place of an offset
.param inject=0
Imixer vrefy y dc {inject} sin(0 16u 100k)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid)
tran 20n 131u 30u
let vout = v(z)-v(vmid)
write thd.raw vout
.endc
.end
