resistance of the gain network from x to vmid in each range, taps tied as the core's switches tie them
.include cells/network.spice
.include benches/ranges.spice

* 0.1 V across every copy; an open resistor tap is left floating, an off capacitor tap
* is held at vmid and an on one joined to x
Vmid vmid 0 {vdd/2}
Vdrive drive 0 {vdd/2+0.1}

Vrange_h drive x_h 0
Xrange_h x_h vmid rtap_m_h vmid rtap_l_h vmid 0 network

Vrange_m drive x_m 0
Xrange_m x_m vmid vmid x_m rtap_l_m vmid 0 network

Vrange_l drive x_l 0
Xrange_l x_l vmid vmid x_l vmid x_l 0 network

.csparam nominal_h={h_resistance} nominal_m={m_resistance} nominal_l={l_resistance}

.control
set num_threads=1
op
let resistance_h = 0.1/i(vrange_h)
let resistance_m = 0.1/i(vrange_m)
let resistance_l = 0.1/i(vrange_l)
let error_h = 100*abs(resistance_h/nominal_h - 1)
let error_m = 100*abs(resistance_m/nominal_m - 1)
let error_l = 100*abs(resistance_l/nominal_l - 1)
let worst = max(error_h, max(error_m, error_l))
let kohm_h = resistance_h/1e3
let kohm_m = resistance_m/1e3
let kohm_l = resistance_l/1e3
echo "resistance_h_kohm = $&kohm_h"
echo "resistance_m_kohm = $&kohm_m"
echo "resistance_l_kohm = $&kohm_l"
echo "resistance_error_pct = $&worst"
.endc
.end
