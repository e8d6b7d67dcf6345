input-referred current noise at 100 kHz, range H
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

* the source resistance is excluded, so the mixer's 10 kOhm is noiseless
Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k noisy=0
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
set sqrnoise
* the last argument asks for every device's contribution
noise v(z,vmid) Imixer lin 1 100k 100k 1
setplot noise1
write noise.raw all
.endc
.end
