follower loop gain with the output-stage current moved by an offset between the two OTAs
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Vddz vdd vddz 0
Xcore vdd vddz 0 y y x z zsense vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p

* tian probe at zsense, x at mid-rail
Vprobe zsense z dc 0 ac 0
Iprobe 0 zsense dc 0 ac 0

.control
set num_threads=1
save v(zsense) i(vprobe) i(vddz)
set appendwrite

* the threshold shift of one input device of the n pair stands in for the offset
* difference of the two OTAs; 0 is the nominal circuit
op
let base = @m.xcore.xfollower.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto]
set base = $&base
foreach shift -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04
  let threshold = $base + $shift
  alter @m.xcore.xfollower.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&threshold
  op
  let current = 1e6*i(vddz)
  echo "current_ua_$shift = $&current"
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10k 1g
  write loop.raw v(zsense) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10k 1g
  write loop.raw v(zsense) i(vprobe)
end
.endc
.end
