thd at z for one range, frequency and amplitude, over the last ten periods
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1 f0=1meg amplitude=4u settle=3u

Imixer vrefy y dc 0 sin(0 {amplitude} {f0})
Rmixer y vrefy 10k
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h dut
Cz z 0 2p

.tran {0.004/f0} {settle+10.5/f0} {settle}
.control
set num_threads=1
save v(z) v(vmid)
run
let vout = v(z)-v(vmid)
write thd.raw vout
.endc
.end
