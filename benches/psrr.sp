supply rejection from vdd to z at 100 kHz and 1 MHz in each range
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 dc {vdd} ac 1
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

* vrefy and vmid come from quiet references; the bias source and its 10 MOhm return to vdd,
* as a bias generator on the same supply would
.control
set num_threads=1
save v(z) v(vmid)
set names = ( h m l )
foreach pick 0 1 2
  alterparam pick = $pick
  reset
  let index = $pick + 1
  set name = $names[$&index]
  ac lin 1 100k 100k
  let rejection = -db(v(z)-v(vmid))
  echo "psrr_100k_db_$name = $&rejection"
  ac lin 1 1meg 1meg
  let rejection = -db(v(z)-v(vmid))
  echo "psrr_1m_db_$name = $&rejection"
  destroy all
end
.endc
.end
