regulated common gate loop gain, broken at ysense, in both ranges
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {vdd}
Rrange range_source range_h 1k

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y ysense x z z vrefy vmid ibias range_h rtap ctap core
Xnetwork x vmid rtap ctap 0 network
Cz z 0 2p

* tian probe: series voltage and shunt current at ysense
Vprobe ysense y dc 0 ac 0
Iprobe 0 ysense dc 0 ac 0

.control
set num_threads=1
save v(ysense) i(vprobe) v(vdd)
set appendwrite
op
let supply = v(vdd)
foreach level $&supply 0
  alter Vrange dc = $level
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
