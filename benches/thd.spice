* thd at z over the last ten of 10.1 periods, after the settling time; the deck sets range_high,
* peak, f0, settle and inject (a dc current at y in place of an offset)
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range_high*vdd}
Rrange range_source range_h 1k

* mixer, and the dc current in place of an offset
Imixer vrefy y dc 0 sin(0 {peak} {f0})
Iinject vrefy y dc {inject}
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.tran {0.002/f0} {settle+10.1/f0} {settle}
.control
set num_threads=1
save v(z) v(vmid)
run
let vout = v(z)-v(vmid)
write thd.raw vout
.endc
