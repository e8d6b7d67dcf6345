follower from x to z, unloaded gain and output impedance, ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param drive_x=1 drive_z=0

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Vx x 0 dc {vdd/2} ac {drive_x}
Iz 0 z dc 0 ac {drive_z}

* plots in order: for range H, M then L, x driven then current into z
.control
set num_threads=1
save v(x) v(z)
set appendwrite
foreach pick 0 1 2
  alterparam pick=$pick
  alterparam drive_x=1
  alterparam drive_z=0
  reset
  ac dec 10 10k 1g
  write buffer_ac.raw v(x) v(z)
  alterparam drive_x=0
  alterparam drive_z=1
  reset
  ac dec 10 10k 1g
  write buffer_ac.raw v(x) v(z)
end
.endc
.end
