y port, mirror and x port of the core at three bias currents, x held at vmid, both ranges
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1 level=0 drive_y=1 drive_x=0
.param full={range*5u+(1-range)*20u}

Imixer vrefy y dc {level*full} ac {drive_y}
Rmixer y vrefy 10k
Cmixer y vrefy 1p
Vport y port 0

Xcore vdd vdd 0 port port x z z vrefy vmid ibias range_h rtap ctap core
Vclamp x vmid dc 0 ac {drive_x}
Cz z 0 2p

Rtap rtap vmid 1g
Rctap ctap vmid 1g

* plots in order: for range H then L, for level -0.8, 0, 0.8, drive at y then at x
.control
set num_threads=1
save i(vport) i(vclamp) v(port) v(vrefy)
set appendwrite
foreach range 1 0
  foreach level -0.8 0 0.8
    alterparam range=$range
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
