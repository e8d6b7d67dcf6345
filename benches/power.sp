quiescent power in each range and supply current powered down, from a transient
.include cells/bomvey.spice
.include benches/fixture.spice

* ranges L, M and H with en high, then en low with the bias source still driven and the range
* pins in each of their four states
.param settle=50u
.param change1={settle} change2={2*settle} power_down={3*settle}
.param change3={5*settle} change4={6*settle} change5={7*settle} stop={8*settle}

Vdd vdd 0 {vdd}
Vsupply vdd supply 0
Ven en_source 0 pwl(0 {vdd} {power_down} {vdd} {power_down+1n} 0)
Vrange_h range_h_source 0 pwl(0 {l_range_h*vdd}
+ {change1} {l_range_h*vdd} {change1+1n} {m_range_h*vdd}
+ {change2} {m_range_h*vdd} {change2+1n} {h_range_h*vdd}
+ {power_down} {h_range_h*vdd} {power_down+1n} 0
+ {change4} 0 {change4+1n} {vdd})
Vrange_m range_m_source 0 pwl(0 {l_range_m*vdd}
+ {change1} {l_range_m*vdd} {change1+1n} {m_range_m*vdd}
+ {change2} {m_range_m*vdd} {change2+1n} {h_range_m*vdd}
+ {power_down} {h_range_m*vdd} {power_down+1n} 0
+ {change3} 0 {change3+1n} {vdd}
+ {change4} {vdd} {change4+1n} 0
+ {change5} 0 {change5+1n} {vdd})

* mixer present, no signal
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut supply 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.csparam settle={settle} change1={change1} change2={change2} power_down={power_down}
.csparam change3={change3} change4={change4} change5={change5} stop={stop}

.control
set num_threads=1
save i(vsupply) i(vrange_m) v(vdd)
tran 200n $&stop uic

* averages over the last 20 us of each state
* the first powered-down state lasts twice as long, so the bias lines have discharged before it
* is measured
let bad = 1e99
let ends = vector(7)
let ends[0] = change1
let ends[1] = change2
let ends[2] = power_down
let ends[3] = change3
let ends[4] = change4
let ends[5] = change5
let ends[6] = stop
set names = ( range_l range_m range_h h0_m0 h0_m1 h1_m0 h1_m1 )
let currents = vector(7)
let pins = vector(7)
let supply = bad
meas tran supply avg v(vdd) from=10u to=$&stop
let valid = supply lt bad
let index = 0
foreach name $names
  let to = ends[index]
  let from = to - 20u
  let current = bad
  let pin = bad
  meas tran current avg i(vsupply) from=$&from to=$&to
  meas tran pin avg i(vrange_m) from=$&from to=$&to
  let valid = valid and (current lt bad) and (pin lt bad)
  let currents[index] = current
  let pins[index] = -pin
  let index = index + 1
end

if valid
  let power = 1e3*currents[0]*supply
  echo "range_l_mw = $&power"
  let power = 1e3*currents[1]*supply
  echo "range_m_mw = $&power"
  let power = 1e3*currents[2]*supply
  echo "range_h_mw = $&power"
  let value = 1e6*pins[1]
  echo "range_m_pin_ua_range_m = $&value"
  let worst = 0
  let index = 3
  foreach name h0_m0 h0_m1 h1_m0 h1_m1
    let value = 1e6*currents[index]
    let worst = max(worst, value)
    echo "supply_ua_$name = $&value"
    let value = 1e6*pins[index]
    echo "range_m_pin_ua_$name = $&value"
    let index = index + 1
  end
  echo "power_down_ua = $&worst"
else
  echo "power: a measurement failed, no figures"
end
.endc
.end
