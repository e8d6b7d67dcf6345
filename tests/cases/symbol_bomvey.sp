symbol bomvey netlisted by xschem, dc current into y in range H
.lib sky130.lib.spice tt
.param vdd=1.8
.include cells/bomvey.spice
.include benches/fixture.spice
.include symbol_bomvey.spice

* supply ramp from zero, en high, range H
Vss vss 0 0
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0
Vrange_h range_h_source vdd 0
Vrange_m range_m_source 0 0

* mixer with a dc current, measured where it enters y
Rmixer mixer vrefy 10k
Cmixer mixer vrefy 1p
Iy vrefy mixer 4u
Vy mixer y 0

* a resistive load at z, which would pull the gain well down if x and z were crossed
Cz z 0 2p
Rz z vmid 200k

.control
set num_threads=1
save v(x) v(z) v(vmid) i(vy)
tran 50n 30u uic
let z_vmid = v(z) - v(vmid)
let x_vmid = v(x) - v(vmid)
meas tran z_v avg z_vmid from=25u to=30u
meas tran x_v avg x_vmid from=25u to=30u
meas tran y_a avg i(vy) from=25u to=30u
echo "z_v = $&z_v"
echo "x_v = $&x_v"
echo "y_a = $&y_a"
.endc
.end
