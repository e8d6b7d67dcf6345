symbol bomvey_iq netlisted by xschem, dc currents into y_i and y_q in range H
.lib sky130.lib.spice tt
.param vdd=1.8
.include cells/bomvey_iq.spice
.include symbol_bomvey_iq.spice

* references, bias and logic pins as in benches/fixture.spice, one bias source per channel
Vrefy refy_source 0 0.45
Rrefy refy_source vrefy 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 100
Ibias_i vdd ibias_i 1u
Ribias_i vdd ibias_i 10meg
Ibias_q vdd ibias_q 1u
Ribias_q vdd ibias_q 10meg
Rrange_h range_h_source range_h 1k
Rrange_m range_m_source range_m 1k
Ren en_source en 1k

* supply ramp from zero, en high, range H
Vss vss 0 0
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0
Vrange_h range_h_source vdd 0
Vrange_m range_m_source 0 0

* mixers with dc currents of opposite sign and unequal size, measured where they enter y
Rmixer_i mixer_i vrefy 10k
Cmixer_i mixer_i vrefy 1p
Iy_i vrefy mixer_i 4u
Vy_i mixer_i y_i 0
Rmixer_q mixer_q vrefy 10k
Cmixer_q mixer_q vrefy 1p
Iy_q vrefy mixer_q -2u
Vy_q mixer_q y_q 0

* resistive loads at z, which would pull the gain well down if an x and a z were crossed
Cz_i z_i 0 2p
Rz_i z_i vmid 200k
Cz_q z_q 0 2p
Rz_q z_q vmid 200k

.control
set num_threads=1
save v(x_i) v(x_q) v(z_i) v(z_q) v(vmid) i(vy_i) i(vy_q)
tran 50n 30u uic
foreach channel i q
  let z_vmid = v(z_$channel) - v(vmid)
  let x_vmid = v(x_$channel) - v(vmid)
  meas tran z_v avg z_vmid from=25u to=30u
  meas tran x_v avg x_vmid from=25u to=30u
  meas tran y_a avg i(vy_$channel) from=25u to=30u
  echo "z_v_$channel = $&z_v"
  echo "x_v_$channel = $&x_v"
  echo "y_a_$channel = $&y_a"
end
.endc
.end
