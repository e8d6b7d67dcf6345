start-up: supply ramped in 5 us and in 1 ms, each range, signal present
.include cells/bomvey.spice
.include benches/fixture.spice

.param ramp=5u level=1 amplitude=4u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vrange range_source 0 {level*vdd}
Rrange range_source range_h 1k

* mixer at 80 % of full scale of the range
Imixer vrefy y dc 0 sin(0 {amplitude} 100k)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save v(x) v(z)

* z is taken as settled from the last time it leaves a 5 mV band about x, and its
* tracking error is the largest |z - x| over the last two periods
set cases = ( h_fast l_fast h_slow l_slow )
foreach index 1 2 3 4
  set case = $cases[$index]
  if $index = 1
    alterparam ramp = 5u
    alterparam level = 1
    alterparam amplitude = 4u
    set ramp_end = 5e-6
  end
  if $index = 2
    alterparam level = 0
    alterparam amplitude = 16u
  end
  if $index = 3
    alterparam ramp = 1m
    alterparam level = 1
    alterparam amplitude = 4u
    set ramp_end = 1e-3
  end
  if $index = 4
    alterparam level = 0
    alterparam amplitude = 16u
  end
  reset
  let stop = $ramp_end + 100e-6
  let tail_start = $ramp_end + 80e-6
  set stop = $&stop
  set tail_start = $&tail_start
  tran 20n $stop 0 50n uic
  let error = abs(v(z)-v(x))
  meas tran last_out when error=5m cross=last
  let settle = 1e6*(last_out - $ramp_end)
  if settle < 0
    let settle = 0
  end
  meas tran worst max error from=$tail_start to=$stop
  let worst_mv = 1e3*worst
  echo "settle_us_$case = $&settle"
  echo "error_mv_$case = $&worst_mv"
  set settle_$case = $&settle
  set error_$case = $&worst_mv
end
let settle_worst = max(max($settle_h_fast, $settle_l_fast), max($settle_h_slow, $settle_l_slow))
let error_worst = max(max($error_h_fast, $error_l_fast), max($error_h_slow, $error_l_slow))
echo "settle_us = $&settle_worst"
echo "error_mv = $&error_worst"
.endc
.end
