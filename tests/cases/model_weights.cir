* model range weights and power-down: transimpedance, supply current, y and z ports
Vdd vdd 0 1.8
Vrefy vrefy 0 0.45
Vmid vmid 0 0.9
Ibias 0 ibias 1u
Vrange range_h 0 1.8
Vrange_m range_m 0 0
Ven en 0 1.8
Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k
Iz 0 z dc 0 ac 0
N1 vdd 0 y x z vrefy vmid ibias range_h range_m en conveyor
.model conveyor bomvey rn_h=80k rn_m=40k rn_l=20k rx_h=1e12 rx_m=1e12 rx_l=1e12
+ iq_h=100u iq_m=125u iq_l=150u rz_h=700 rz_m=650 rz_l=600 lz_h=0 lz_m=0 lz_l=0
+ rq_h=1e9 rq_m=1e9 rq_l=1e9
.control
set num_threads=1
* pin states in order: H, H with range_m high, M, L, L with range_h at half supply, powered down
let states_h = vector(6)
let states_m = vector(6)
let states_en = vector(6)
compose states_h values 1.8 1.8 0 0 0.9 0
compose states_m values 0 1.8 1.8 0 0 0
compose states_en values 1.8 1.8 1.8 1.8 1.8 0
foreach state 0 1 2 3 4 5
  alter vrange dc = states_h[$state]
  alter vrange_m dc = states_m[$state]
  alter ven dc = states_en[$state]
  op
  let supply = -i(vdd)
  echo "supply_$state = $&supply"
  alter @imixer[acmag] = 1
  alter @iz[acmag] = 0
  ac lin 1 1k 1k
  let transimpedance = mag(v(z)-v(vmid))
  let port = mag(v(y)-v(vrefy))
  echo "transimpedance_$state = $&transimpedance"
  echo "y_port_$state = $&port"
  alter @imixer[acmag] = 0
  alter @iz[acmag] = 1
  ac lin 1 1 1
  let output = mag(v(z))
  echo "z_port_$state = $&output"
end
.endc
.end
