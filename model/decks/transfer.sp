transimpedance from the mixer current to z in ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en dut
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid) v(y) v(x)
set appendwrite
ac dec 20 1k 100meg
write transfer.raw v(z) v(vmid) v(y) v(x)
alterparam pick=1
reset
ac dec 20 1k 100meg
write transfer.raw v(z) v(vmid) v(y) v(x)
alterparam pick=2
reset
ac dec 20 1k 100meg
write transfer.raw v(z) v(vmid) v(y) v(x)
.endc
.end
