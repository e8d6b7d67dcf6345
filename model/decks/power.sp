quiescent supply current in ranges L, M and H, from a transient
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vsupply vdd supply 0
Vrange_h range_h_source 0 pwl(0 {l_range_h*vdd} 60u {l_range_h*vdd} 60.001u {h_range_h*vdd})
Vrange_m range_m_source 0 pwl(0 {l_range_m*vdd} 30u {l_range_m*vdd} 30.001u {m_range_m*vdd}
+ 60u {m_range_m*vdd} 60.001u {h_range_m*vdd})
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

.include dut.spice
Xdut supply 0 y x z vrefy vmid ibias range_h range_m en dut
Cz z 0 2p

.control
set num_threads=1
save i(vsupply)
tran 50n 90u uic
meas tran current_l avg i(vsupply) from=20u to=30u
meas tran current_m avg i(vsupply) from=50u to=60u
meas tran current_h avg i(vsupply) from=80u to=90u
echo "quiescent_l = $&current_l"
echo "quiescent_m = $&current_m"
echo "quiescent_h = $&current_h"
.endc
.end
