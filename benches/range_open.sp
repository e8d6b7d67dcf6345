range selected with range_m left open and range_h low, dc transimpedance
.include cells/bomvey.spice
.include benches/fixture.spice

* the open pin starts at mid-rail, where the decoder is least decided, and only 1 TOhm
* pulls it there, so the pin's own pull-down has to set it
.param probe={0.4*l_full_scale}
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0
Vrange_h range_h_source 0 0
Vhalf half 0 {vdd/2}
Ropen half range_m_source 1T
.ic v(range_m)={vdd/2}

* dc current at y, one sign then the other
Iprobe vrefy y pwl(0 {probe} 25u {probe} 25.001u {-probe})
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.include benches/networks.spice

.csparam probe={probe}

.control
set num_threads=1
save v(z) v(vmid) v(range_m) i(vnetwork_h) i(vnetwork_m) i(vnetwork_l)
tran 100n 45u uic

let bad = 1e99
let vout = v(z)-v(vmid)
let current_h = bad
let current_m = bad
let current_l = bad
let positive = bad
let negative = bad
let pin = bad
meas tran current_h avg i(vnetwork_h) from=10u to=45u
meas tran current_m avg i(vnetwork_m) from=10u to=45u
meas tran current_l avg i(vnetwork_l) from=10u to=45u
meas tran positive avg vout from=15u to=25u
meas tran negative avg vout from=35u to=45u
meas tran pin avg v(range_m) from=15u to=45u
let valid = (current_h lt bad) and (current_m lt bad) and (current_l lt bad)
let valid = valid and (positive lt bad) and (negative lt bad) and (pin lt bad)

if valid
  let resistance = abs(positive-negative)/(2*probe)
  let networks = vector(3)
  let networks[0] = 0.1/current_h
  let networks[1] = 0.1/current_m
  let networks[2] = 0.1/current_l
  let distance = abs(log(resistance/networks))
  let seen = vecmax((distance eq vecmin(distance))*vector(3))
  let error = 100*abs(resistance/networks[2]-1)
  let pin_mv = 1e3*pin
  echo "transimpedance_ohm = $&resistance"
  let network = networks[2]
  echo "network_l_ohm = $&network"
  echo "range_seen = $&seen"
  echo "error_pct = $&error"
  echo "range_m_mv = $&pin_mv"
else
  echo "range_open: a measurement failed, no figures"
end
.endc
.end
