function from power-up, range L then H then L with the signal present
.include cells/bomvey.spice
.include benches/fixture.spice

* supply ramp, no operating point
Vdd vdd 0 pwl(0 0 5u {vdd})

* range_h through 1 kOhm with 1 ns edges
Vrange range_source 0 pwl(0 0 100u 0 100.001u {vdd} 200u {vdd} 200.001u 0)
Rrange range_source range_h 1k

* mixer at 80 % of full scale, amplitude follows the range
Vamp amplitude 0 pwl(0 16 100u 16 100.001u 4 200u 4 200.001u 16)
Bmixer vrefy y i = v(amplitude)*1e-6*sin(2*pi*100e3*time)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

* second network, measured at the same corner
Vref_mid ref_mid 0 {vdd/2}
Vref_h ref_h_source 0 {vdd/2+0.1}
Vamm_h ref_h_source ref_h_x 0
Xref_h ref_h_x ref_mid ref_h_rtap ref_h_ctap 0 network
Rref_h_rtap ref_h_rtap 0 1g
Rref_h_ctap ref_h_ctap 0 1g
Vref_l ref_l_source 0 {vdd/2+0.1}
Vamm_l ref_l_source ref_l_x 0
Xref_l ref_l_x ref_mid ref_mid ref_l_ctap 0 network
Rref_l_ctap ref_l_ctap 0 1g

.control
set num_threads=1
save v(x) v(z) v(vmid) i(vamm_h) i(vamm_l)
tran 20n 300u uic

let vout = v(z)-v(vmid)
let vin_sin = vout*sin(2*pi*100e3*time)
let vin_cos = vout*cos(2*pi*100e3*time)

* fundamental of z over five periods of each range
meas tran l1_s integ vin_sin from=50u to=100u
meas tran l1_c integ vin_cos from=50u to=100u
meas tran h_s integ vin_sin from=150u to=200u
meas tran h_c integ vin_cos from=150u to=200u
meas tran l2_s integ vin_sin from=250u to=300u
meas tran l2_c integ vin_cos from=250u to=300u
let l1_ohm = 2*sqrt(l1_s^2+l1_c^2)/50u/16u
let h_ohm = 2*sqrt(h_s^2+h_c^2)/50u/4u
let l2_ohm = 2*sqrt(l2_s^2+l2_c^2)/50u/16u

* network resistance at this corner
meas tran i_h avg i(vamm_h) from=50u to=300u
meas tran i_l avg i(vamm_l) from=50u to=300u
let r_h = 0.1/i_h
let r_l = 0.1/i_l

let gain_h = 100*abs(h_ohm/80k-1)
let gain_l1 = 100*abs(l1_ohm/20k-1)
let gain_l2 = 100*abs(l2_ohm/20k-1)
let transfer_h = 100*abs(h_ohm/r_h-1)
let transfer_l1 = 100*abs(l1_ohm/r_l-1)
let transfer_l2 = 100*abs(l2_ohm/r_l-1)
let gain_error = max(gain_h, max(gain_l1, gain_l2))
let transfer_error = max(transfer_h, max(transfer_l1, transfer_l2))

* x excursion and settling after each range change
let vx = v(x)-v(vmid)
meas tran lh_peak max vx from=100u to=120u
meas tran lh_trough min vx from=100u to=120u
meas tran hl_peak max vx from=200u to=220u
meas tran hl_trough min vx from=200u to=220u
let lh_excursion = max(abs(lh_peak), abs(lh_trough))
let hl_excursion = max(abs(hl_peak), abs(hl_trough))

* settling: the one-period mean of x enters and stays within 4 mV (1 % of full-scale swing) of
* its mean over the last five periods of the new range
foreach change 100e-6 200e-6
  let start = $change + 50e-6
  let stop = $change + 100e-6
  meas tran steady avg vx from=$&start to=$&stop
  let shift = 0
  let settled = 0
  while shift < 50e-6
    let t1 = $change + shift
    let t2 = t1 + 10e-6
    meas tran window avg vx from=$&t1 to=$&t2
    if abs(window - steady) > 4e-3
      let settled = shift + 0.5e-6
    end
    let shift = shift + 0.5e-6
  end
  let settled_us = settled*1e6
  if $change < 150e-6
    let settle_to_h = settled_us
  else
    let settle_to_l = settled_us
  end
end

echo "gain_error_pct = $&gain_error"
echo "transfer_error_pct = $&transfer_error"
echo "range_h_ohm = $&h_ohm"
echo "range_l_first_ohm = $&l1_ohm"
echo "range_l_second_ohm = $&l2_ohm"
echo "network_h_ohm = $&r_h"
echo "network_l_ohm = $&r_l"
echo "x_excursion_to_h_v = $&lh_excursion"
echo "x_excursion_to_l_v = $&hl_excursion"
echo "settling_to_h_us = $&settle_to_h"
echo "settling_to_l_us = $&settle_to_l"
.endc
.end
