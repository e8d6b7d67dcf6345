* thd at z over the last ten of 10.1 periods, after the settling time; the deck sets pick (the
* range), peak, f0, settle and inject (a dc current at y in place of an offset)
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

* mixer, and the dc current in place of an offset
Imixer vrefy y dc 0 sin(0 {peak} {f0})
Iinject vrefy y dc {inject}
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.tran {0.002/f0} {settle+10.1/f0} {settle}
.control
set num_threads=1
save v(z) v(vmid)
run
let vout = v(z)-v(vmid)
write thd.raw vout
.endc
