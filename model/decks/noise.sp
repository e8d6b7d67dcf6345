input-referred current noise spectrum in ranges H, M and L, source resistance excluded
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k noisy=0
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en dut
Cz z 0 2p

.control
set num_threads=1
set appendwrite
noise v(z,vmid) Imixer dec 10 1k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot noise2
write noise.raw inoise_total onoise_total
alterparam pick=1
reset
noise v(z,vmid) Imixer dec 10 1k 10meg
setplot noise3
write noise.raw inoise_spectrum onoise_spectrum
setplot noise4
write noise.raw inoise_total onoise_total
alterparam pick=2
reset
noise v(z,vmid) Imixer dec 10 1k 10meg
setplot noise5
write noise.raw inoise_spectrum onoise_spectrum
setplot noise6
write noise.raw inoise_total onoise_total
.endc
.end
