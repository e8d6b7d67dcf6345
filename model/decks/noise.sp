input-referred current noise spectrum in each range, source resistance excluded
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1

Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k noisy=0
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h dut
Cz z 0 2p

.control
set num_threads=1
set appendwrite
noise v(z,vmid) Imixer dec 10 1k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot noise2
write noise.raw inoise_total onoise_total
alterparam range=0
reset
noise v(z,vmid) Imixer dec 10 1k 10meg
setplot noise3
write noise.raw inoise_spectrum onoise_spectrum
setplot noise4
write noise.raw inoise_total onoise_total
.endc
.end
