i/q pair transimpedance from power-up in ranges h, m and l, i driven with a sine and q with a cosine
.include cells/bomvey_iq.spice
.include benches/iq_fixture.spice

* ranges h, m, l, one segment each, measured over the last two periods of the segment
.param f0=100k span=40u window=20u
.param change1={span} change2={2*span} stop={3*span}

* supply ramp from zero with no operating point, en tied to the supply
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0

Vrange_h range_h_source 0 pwl(0 {h_range_h*vdd}
+ {change1} {h_range_h*vdd} {change1+1n} {m_range_h*vdd}
+ {change2} {m_range_h*vdd} {change2+1n} {l_range_h*vdd})
Vrange_m range_m_source 0 pwl(0 {h_range_m*vdd}
+ {change1} {h_range_m*vdd} {change1+1n} {m_range_m*vdd}
+ {change2} {m_range_m*vdd} {change2+1n} {l_range_m*vdd})

* mixers at 80 % of full scale, amplitude in uA following the range
Vamplitude amplitude 0 pwl(0 {0.8e6*h_full_scale}
+ {change1} {0.8e6*h_full_scale} {change1+1n} {0.8e6*m_full_scale}
+ {change2} {0.8e6*m_full_scale} {change2+1n} {0.8e6*l_full_scale})
Vcarrier carrier 0 sin(0 1 {f0})
Vquadrature quadrature 0 sin(0 1 {f0} 0 0 90)
Bmixer_i vrefy y_i i = v(amplitude)*1e-6*v(carrier)
Rmixer_i y_i vrefy 10k
Cmixer_i y_i vrefy 1p
Bmixer_q vrefy y_q i = v(amplitude)*1e-6*v(quadrature)
Rmixer_q y_q vrefy 10k
Cmixer_q y_q vrefy 1p

Xdut vdd 0 y_i y_q x_i x_q z_i z_q ibias ibias_q vrefy vmid range_h range_m en bomvey_iq
Cz_i z_i 0 2p
Cz_q z_q 0 2p

.include benches/networks.spice

.csparam nominal_h={h_resistance} nominal_m={m_resistance} nominal_l={l_resistance}
.csparam span={span} window={window} stop={stop}

.control
set num_threads=1
save v(z_i) v(z_q) v(vmid) v(amplitude) v(carrier) v(quadrature)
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

* fundamental at each z over the window that ends each segment
let vout_i = v(z_i)-v(vmid)
let vout_q = v(z_q)-v(vmid)
set ranges = ( h m l )
let gain_error = 0
let transfer_error = 0
let index = 0
foreach range $ranges
  let index = index + 1
  let end = index*span
  let from = end - window
  let level = bad
  meas tran level avg v(amplitude) from=$&from to=$&end
  let valid = valid and (level lt bad)
  foreach channel i q
    let product_sin = vout_{$channel}*v(carrier)
    let product_cos = vout_{$channel}*v(quadrature)
    let in_phase = bad
    let in_quadrature = bad
    meas tran in_phase integ product_sin from=$&from to=$&end
    meas tran in_quadrature integ product_cos from=$&from to=$&end
    let valid = valid and (in_phase lt bad) and (in_quadrature lt bad)
    let ohm_{$channel}_{$range} = 2*sqrt(in_phase^2+in_quadrature^2)/window/(level*1e-6)
    let gain_error = max(gain_error, 100*abs(ohm_{$channel}_{$range}/nominal_{$range}-1))
    let transfer_error = max(transfer_error, 100*abs(ohm_{$channel}_{$range}/network_{$range}-1))
  end
end

if valid
  echo "gain_error_pct = $&gain_error"
  echo "transfer_error_pct = $&transfer_error"
  echo "network_h_ohm = $&network_h"
  echo "network_m_ohm = $&network_m"
  echo "network_l_ohm = $&network_l"
  foreach range $ranges
    foreach channel i q
      let value = ohm_{$channel}_{$range}
      echo "transimpedance_ohm_{$channel}_{$range} = $&value"
    end
  end
else
  echo "iq_function: a measurement failed, no figures"
end
.endc
.end
