thd at z for one range, frequency and amplitude, over the last ten periods
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param f0=1meg amplitude=4u settle=3u

Imixer vrefy y dc 0 sin(0 {amplitude} {f0})
Rmixer y vrefy 10k
Cmixer y vrefy 1p

.include dut.spice
Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en dut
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
