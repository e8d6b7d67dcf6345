function from power-up through every range change, signal present
.include cells/bomvey.spice
.include benches/fixture.spice

* range order L M H L H M L, then L to H with both pins rising together
* every change falls on a peak of the signal, where x is furthest from vmid
.param f0=100k first=42.5u span=40u window=30u
.param change1={first} change2={first+span} change3={first+2*span} change4={first+3*span}
.param change5={first+4*span} change6={first+5*span} change7={first+6*span}
.param stop={first+7*span}

* supply ramp from zero with no operating point, en tied to the supply
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0

Vrange_h range_h_source 0 pwl(0 {l_range_h*vdd}
+ {change1} {l_range_h*vdd} {change1+1n} {m_range_h*vdd}
+ {change2} {m_range_h*vdd} {change2+1n} {h_range_h*vdd}
+ {change3} {h_range_h*vdd} {change3+1n} {l_range_h*vdd}
+ {change4} {l_range_h*vdd} {change4+1n} {h_range_h*vdd}
+ {change5} {h_range_h*vdd} {change5+1n} {m_range_h*vdd}
+ {change6} {m_range_h*vdd} {change6+1n} {l_range_h*vdd}
+ {change7} {l_range_h*vdd} {change7+1n} {h_range_h*vdd})
Vrange_m range_m_source 0 pwl(0 {l_range_m*vdd}
+ {change1} {l_range_m*vdd} {change1+1n} {m_range_m*vdd}
+ {change2} {m_range_m*vdd} {change2+1n} {h_range_m*vdd}
+ {change3} {h_range_m*vdd} {change3+1n} {l_range_m*vdd}
+ {change4} {l_range_m*vdd} {change4+1n} {h_range_m*vdd}
+ {change5} {h_range_m*vdd} {change5+1n} {m_range_m*vdd}
+ {change6} {m_range_m*vdd} {change6+1n} {l_range_m*vdd}
+ {change7} {l_range_m*vdd} {change7+1n} {vdd})

* mixer at 80 % of full scale, amplitude in uA following the range
Vamplitude amplitude 0 pwl(0 {0.8e6*l_full_scale}
+ {change1} {0.8e6*l_full_scale} {change1+1n} {0.8e6*m_full_scale}
+ {change2} {0.8e6*m_full_scale} {change2+1n} {0.8e6*h_full_scale}
+ {change3} {0.8e6*h_full_scale} {change3+1n} {0.8e6*l_full_scale}
+ {change4} {0.8e6*l_full_scale} {change4+1n} {0.8e6*h_full_scale}
+ {change5} {0.8e6*h_full_scale} {change5+1n} {0.8e6*m_full_scale}
+ {change6} {0.8e6*m_full_scale} {change6+1n} {0.8e6*l_full_scale}
+ {change7} {0.8e6*l_full_scale} {change7+1n} {0.8e6*h_full_scale})
Vcarrier carrier 0 sin(0 1 {f0})
Vquadrature quadrature 0 sin(0 1 {f0} 0 0 90)
Bmixer vrefy y i = v(amplitude)*1e-6*v(carrier)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.include benches/networks.spice

* table values and timing for the measurements
.csparam nominal_h={h_resistance} nominal_m={m_resistance} nominal_l={l_resistance}
.csparam period={1/f0} first={first} span={span} window={window} stop={stop}

.control
set num_threads=1
save v(x) v(z) v(vmid) v(amplitude) v(carrier) v(quadrature)
+ i(vnetwork_h) i(vnetwork_m) i(vnetwork_l)
let step = 40n
tran $&step $&stop uic

* network resistance at this corner
let bad = 1e99
let current_h = bad
let current_m = bad
let current_l = bad
meas tran current_h avg i(vnetwork_h) from=10u to=$&stop
meas tran current_m avg i(vnetwork_m) from=10u to=$&stop
meas tran current_l avg i(vnetwork_l) from=10u to=$&stop
let valid = (current_h lt bad) and (current_m lt bad) and (current_l lt bad)
let network_h = 0.1/current_h
let network_m = 0.1/current_m
let network_l = 0.1/current_l

let vout = v(z)-v(vmid)
let product_sin = vout*v(carrier)
let product_cos = vout*v(quadrature)
let vx = v(x)-v(vmid)

* fundamental at z over the last periods of each segment, x extremes over the segment
set segments = ( start_l l_to_m m_to_h h_to_l l_to_h h_to_m m_to_l l_to_h_both )
set ranges = ( l m h l h m l h )
let ohms = vector(8)
let highs = vector(8)
let lows = vector(8)
let gain_error = 0
let transfer_error = 0
let index = 0
foreach segment $segments
  let index = index + 1
  set range = $ranges[$&index]
  let begin = first + (index-2)*span
  let end = first + (index-1)*span
  let from = end - window
  let in_phase = bad
  let in_quadrature = bad
  let level = bad
  meas tran in_phase integ product_sin from=$&from to=$&end
  meas tran in_quadrature integ product_cos from=$&from to=$&end
  meas tran level avg v(amplitude) from=$&from to=$&end
  let valid = valid and (in_phase lt bad) and (in_quadrature lt bad) and (level lt bad)
  let ohm = 2*sqrt(in_phase^2+in_quadrature^2)/window/(level*1e-6)
  let ohms[index-1] = ohm
  let gain_error = max(gain_error, 100*abs(ohm/nominal_{$range}-1))
  let transfer_error = max(transfer_error, 100*abs(ohm/network_{$range}-1))
  if index gt 1
    let high = bad
    let low = bad
    meas tran high max vx from=$&begin to=$&end
    meas tran low min vx from=$&begin to=$&end
    let valid = valid and (high lt bad) and (low lt bad)
    let highs[index-1] = high
    let lows[index-1] = low
  end
end

* x has settled once it stays within 1 % of its steady swing about the last period of the
* segment, compared sample by sample on a uniform grid, which works because every segment is
* whole periods long
set base = $curplot
linearize vx
set uniform = $curplot
let samples = floor(period/step + 0.5)
let count = floor(span/period + 0.5)
let position = vector(samples) + 1
let settles = vector(8)
let index = 1
while index lt 8
  let begin = floor((first + (index-1)*span)/step + 0.5)
  let finish = begin + count*samples
  let reference = vx[finish-samples, finish-1]
  let band = 0.01*(vecmax(reference) - vecmin(reference))
  let settled = 0
  let cycle = 0
  while cycle lt count - 1
    let offset = begin + cycle*samples
    let deviation = abs(vx[offset, offset+samples-1] - reference)
    let last = vecmax((deviation gt band)*position)
    if last gt 0
      let settled = cycle*samples + last
    end
    let cycle = cycle + 1
  end
  let settles[index] = 1e6*settled*step
  let index = index + 1
end
setplot $base
let settles = {$uniform}.settles

if valid
  echo "gain_error_pct = $&gain_error"
  echo "transfer_error_pct = $&transfer_error"
  echo "network_h_ohm = $&network_h"
  echo "network_m_ohm = $&network_m"
  echo "network_l_ohm = $&network_l"
  let index = 0
  foreach segment $segments
    let value = ohms[index]
    echo "transimpedance_ohm_$segment = $&value"
    if index gt 0
      let value = highs[index]
      echo "x_high_v_$segment = $&value"
      let value = lows[index]
      echo "x_low_v_$segment = $&value"
      let value = settles[index]
      echo "settle_us_$segment = $&value"
    end
    let index = index + 1
  end
else
  echo "function: a measurement failed, no figures"
end
.endc
.end
