follower loop gain, broken at zsense, with x at mid-rail and at both ends of the swing
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

* dc input moves x across the swing, range H
Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

* output-stage current through an ammeter on the source of M16
Vddz vdd vddz 0
Xcore vdd vddz 0 y y x z zsense vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p

* tian probe: series voltage and shunt current at zsense
Vprobe zsense z dc 0 ac 0
Iprobe 0 zsense dc 0 ac 0

.control
set num_threads=1
save v(zsense) i(vprobe) i(vddz)
set appendwrite

* quiescent output-stage current, x at mid-rail
op
let output_current = 1e6*i(vddz)
echo "output_current_ua = $&output_current"

foreach input 0 -4u 4u
  alter Imixer dc = $input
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
