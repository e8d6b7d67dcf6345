range pins changed while powered down, then the range seen after en rises
.include cells/bomvey.spice
.include benches/fixture.spice

* range H until en falls, then with en low the pins walk through L, H with both pins high, and M
* the range seen after en rises must be M, which differs from the range held before en fell
.param power_down=20u change1=35u change2=45u change3=55u wake=65u
.param settled=75u stop=105u
Vdd vdd 0 pwl(0 0 5u {vdd})
Vsupply vdd supply 0
Ven en_source 0 pwl(0 0 5u {vdd} {power_down} {vdd} {power_down+1n} 0 {wake} 0 {wake+1n} {vdd})
Vrange_h range_h_source 0 pwl(0 0 5u {h_range_h*vdd}
+ {change1} {h_range_h*vdd} {change1+1n} {l_range_h*vdd}
+ {change2} {l_range_h*vdd} {change2+1n} {vdd}
+ {change3} {vdd} {change3+1n} {m_range_h*vdd})
Vrange_m range_m_source 0 pwl(0 0 5u {h_range_m*vdd}
+ {change1} {h_range_m*vdd} {change1+1n} {l_range_m*vdd}
+ {change2} {l_range_m*vdd} {change2+1n} {vdd}
+ {change3} {vdd} {change3+1n} {m_range_m*vdd})

* mixer at 80 % of range M's full scale, from en rising
Imixer vrefy y dc 0 sin(0 {0.8*m_full_scale} 100k {wake})
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut supply 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.include benches/networks.spice

Vcarrier carrier 0 sin(0 1 100k {wake})
Vquadrature quadrature 0 sin(0 1 100k {wake} 0 90)

.csparam change1={change1} change2={change2} change3={change3} wake={wake}
.csparam settled={settled} stop={stop} amplitude={0.8*m_full_scale}

.control
set num_threads=1
save v(x) v(z) v(vmid) v(carrier) v(quadrature) i(vsupply)
+ i(vnetwork_h) i(vnetwork_m) i(vnetwork_l)
tran 100n $&stop uic

let bad = 1e99
let vx = v(x)-v(vmid)
let vout = v(z)-v(vmid)
let product_sin = vout*v(carrier)
let product_cos = vout*v(quadrature)
let current_h = bad
let current_m = bad
let current_l = bad
let in_phase = bad
let in_quadrature = bad
let before = bad
let rest = bad
meas tran current_h avg i(vnetwork_h) from=10u to=$&stop
meas tran current_m avg i(vnetwork_m) from=10u to=$&stop
meas tran current_l avg i(vnetwork_l) from=10u to=$&stop
meas tran in_phase integ product_sin from=$&settled to=$&stop
meas tran in_quadrature integ product_cos from=$&settled to=$&stop
let from = change1 - 5u
meas tran before avg vx from=$&from to=$&change1
meas tran rest avg i(vsupply) from=$&from to=$&change1
let valid = (current_h lt bad) and (current_m lt bad) and (current_l lt bad)
let valid = valid and (in_phase lt bad) and (in_quadrature lt bad)
let valid = valid and (before lt bad) and (rest lt bad)

* movement of x and supply current while the pins change with en low
* each state's average current includes the charge drawn by its own pin edge
let deviation = abs(vx - before)
let moved = bad
meas tran moved max deviation from=$&change1 to=$&wake
let valid = valid and (moved lt bad)
let edges = vector(4)
let edges[0] = change1
let edges[1] = change2
let edges[2] = change3
let edges[3] = wake
let worst = rest
let index = 0
while index lt 3
  let from = edges[index]
  let to = edges[index+1]
  let current = bad
  meas tran current avg i(vsupply) from=$&from to=$&to
  let valid = valid and (current lt bad)
  let worst = max(worst, current)
  let index = index + 1
end

if valid
  let resistance = 2*sqrt(in_phase^2+in_quadrature^2)/(stop-settled)/amplitude
  let networks = vector(3)
  let networks[0] = 0.1/current_h
  let networks[1] = 0.1/current_m
  let networks[2] = 0.1/current_l
  let distance = abs(log(resistance/networks))
  let seen = vecmax((distance eq vecmin(distance))*vector(3))
  let error = 100*abs(resistance/networks[1]-1)
  let moved_mv = 1e3*moved
  let rest_ua = 1e6*rest
  let worst_ua = 1e6*worst
  echo "x_move_mv = $&moved_mv"
  echo "supply_rest_ua = $&rest_ua"
  echo "supply_ua = $&worst_ua"
  echo "transimpedance_ohm = $&resistance"
  echo "range_seen = $&seen"
  echo "error_pct = $&error"
else
  echo "powerdown_pins: a measurement failed, no figures"
end
.endc
.end
