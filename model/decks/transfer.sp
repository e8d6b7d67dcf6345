transimpedance from the mixer current to z in each range
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1

Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h dut
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid) v(y) v(x)
set appendwrite
ac dec 20 1k 100meg
write transfer.raw v(z) v(vmid) v(y) v(x)
alterparam range=0
reset
ac dec 20 1k 100meg
write transfer.raw v(z) v(vmid) v(y) v(x)
.endc
.end
