supply current after a ramp with en low and range_m open, then the range selected when en rises
.include cells/bomvey.spice
.include benches/fixture.spice

* range_m has nothing but 1 TOhm to mid-rail, so the ramp's coupling through the decoder sets it
.param wake=50u flip=70u stop=90u
.param probe={0.4*l_full_scale}
Vdd vdd 0 pwl(0 0 5u {vdd})
Vsupply vdd supply 0
Ven en_source 0 pwl(0 0 {wake} 0 {wake+1n} {vdd})
Vrange_h range_h_source 0 0
Bhalf half 0 v = v(vdd)/2
Ropen half range_m_source 1T

* dc current at y through power-down and wake-up, one sign then the other
Iprobe vrefy y pwl(0 {probe} {flip} {probe} {flip+1n} {-probe})
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut supply 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.include benches/networks.spice

.csparam wake={wake} flip={flip} stop={stop} probe={probe}

.control
set num_threads=1
save v(z) v(vmid) v(range_m) i(vsupply) i(vnetwork_h) i(vnetwork_m) i(vnetwork_l)
tran 100n $&stop uic

* powered down from 30 us, after the bias lines have discharged
let bad = 1e99
let vout = v(z)-v(vmid)
let current_h = bad
let current_m = bad
let current_l = bad
let rest = bad
let pin = bad
let positive = bad
let negative = bad
meas tran current_h avg i(vnetwork_h) from=10u to=$&stop
meas tran current_m avg i(vnetwork_m) from=10u to=$&stop
meas tran current_l avg i(vnetwork_l) from=10u to=$&stop
meas tran rest avg i(vsupply) from=30u to=$&wake
meas tran pin avg v(range_m) from=30u to=$&wake
let from = wake + 10u
meas tran positive avg vout from=$&from to=$&flip
let from = flip + 10u
meas tran negative avg vout from=$&from to=$&stop
let valid = (current_h lt bad) and (current_m lt bad) and (current_l lt bad)
let valid = valid and (rest lt bad) and (pin lt bad) and (positive lt bad) and (negative lt bad)

if valid
  let resistance = abs(positive-negative)/(2*probe)
  let networks = vector(3)
  let networks[0] = 0.1/current_h
  let networks[1] = 0.1/current_m
  let networks[2] = 0.1/current_l
  let distance = abs(log(resistance/networks))
  let seen = vecmax((distance eq vecmin(distance))*vector(3))
  let error = 100*abs(resistance/networks[2]-1)
  let rest_ua = 1e6*rest
  let pin_mv = 1e3*pin
  echo "supply_ua = $&rest_ua"
  echo "range_m_mv = $&pin_mv"
  echo "transimpedance_ohm = $&resistance"
  echo "range_seen = $&seen"
  echo "error_pct = $&error"
else
  echo "powerdown_open: a measurement failed, no figures"
end
.endc
.end
