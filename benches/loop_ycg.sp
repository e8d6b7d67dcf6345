regulated common gate loop gain, broken at ysense, in each range
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y ysense x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p

* tian probe: series voltage and shunt current at ysense
Vprobe ysense y dc 0 ac 0
Iprobe 0 ysense dc 0 ac 0

.control
set num_threads=1
save v(ysense) i(vprobe)
set appendwrite
foreach pick 0 1 2
  alterparam pick = $pick
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  write loop.raw v(ysense) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  write loop.raw v(ysense) i(vprobe)
end
.endc
.end
