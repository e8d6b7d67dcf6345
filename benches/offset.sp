dc offset of z from vmid in each range, no signal
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid)
set names = ( h m l )
foreach pick 0 1 2
  alterparam pick = $pick
  reset
  op
  let index = $pick + 1
  set name = $names[$&index]
  let offset = 1e3*(v(z)-v(vmid))
  echo "z_offset_mv_$name = $&offset"
  destroy all
end
.endc
.end
