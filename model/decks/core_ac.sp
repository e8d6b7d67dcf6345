y port, mirror and x port of the core at three bias currents, x held at vmid, ranges H, M and L
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param level=0 drive_y=1 drive_x=0

Imixer vrefy y dc {level*pick_full_scale} ac {drive_y}
Rmixer y vrefy 10k
Cmixer y vrefy 1p
Vport y port 0

Xcore vdd vdd 0 port port x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Vclamp x vmid dc 0 ac {drive_x}
Cz z 0 2p

Rrtap_m rtap_m vmid 1g
Rctap_m ctap_m vmid 1g
Rrtap_l rtap_l vmid 1g
Rctap_l ctap_l vmid 1g

* plots in order: for range H, M then L, for level -0.8, 0, 0.8, drive at y then at x
.control
set num_threads=1
save i(vport) i(vclamp) v(port) v(vrefy)
set appendwrite
foreach pick 0 1 2
  foreach level -0.8 0 0.8
    alterparam pick=$pick
    alterparam level=$level
    alterparam drive_y=1
    alterparam drive_x=0
    reset
    ac dec 10 10k 100meg
    write core_ac.raw i(vport) i(vclamp) v(port) v(vrefy)
    alterparam drive_y=0
    alterparam drive_x=1
    reset
    ac dec 10 10k 100meg
    write core_ac.raw i(vport) i(vclamp) v(port) v(vrefy)
  end
end
.endc
.end
