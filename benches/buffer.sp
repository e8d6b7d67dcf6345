voltage-buffer bandwidth from x to z into 2 pF, x at mid-rail and at both ends of the swing
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p

* x driven through 100 Ohm
Vx drive 0 dc {vdd/2+offset} ac 1
.param offset=0
Rx drive x 100

.control
set num_threads=1
save v(x) v(z)
set appendwrite
foreach offset 0 -0.32 0.32
  alterparam offset = $offset
  reset
  ac dec 40 10k 1g
  write buffer.raw v(x) v(z)
end
.endc
.end
