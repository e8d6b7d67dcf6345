start-up from supply ramps of 5 us and 1 ms and wake-up on en, each range, signal present
.include cells/bomvey.spice
.include benches/fixture.spice

* wake=0: the supply ramps from zero with en following it
* wake=1: the supply is present and en rises at wake_at, from the powered-down operating point
.param wake=0 ramp=5u wake_at=1 pick=0
Vdd vdd 0 pwl(0 {wake*vdd} {ramp} {vdd})
Ven en_source 0 pwl(0 0 {ramp} {(1-wake)*vdd} {wake_at} {(1-wake)*vdd} {wake_at+1n} {vdd})
Brange_h range_h_source 0 v = {pick_range_h}*v(vdd)
Brange_m range_m_source 0 v = {pick_range_m}*v(vdd)

* mixer at 80 % of full scale of the range
Imixer vrefy y dc 0 sin(0 {0.8*pick_full_scale} 100k)
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
save v(x) v(z) v(vmid)
let period = 10u
let span = 40u
let limit = 5m

* x has settled once it stays within 1 % of its steady swing about its last period, compared
* sample by sample, and z once it stays within 5 mV of x. both times count from the end of the
* supply ramp or from en rising
set kinds = ( ramp_fast wake ramp_slow )
set ranges = ( h m l )
set worst_settle = 0
set worst_error = 0
set complete = 1
foreach kind 1 2 3
  foreach pick 0 1 2
    alterparam pick = $pick
    if $kind = 1
      alterparam wake = 0
      alterparam ramp = 5u
      alterparam wake_at = 1
      let event = 5u
      let step = 40n
    end
    if $kind = 2
      alterparam wake = 1
      alterparam ramp = 1u
      alterparam wake_at = 5u
      let event = 5u
      let step = 40n
    end
    if $kind = 3
      alterparam wake = 0
      alterparam ramp = 1m
      alterparam wake_at = 1
      let event = 1m
      let step = 100n
    end
    let index = $pick + 1
    set case = $ranges[$&index]_$kinds[$kind]
    let stop = event + span
    reset
    if $kind = 2
      tran $&step $&stop
    else
      tran $&step $&stop uic
    end

    let finish = time[length(time)-1]
    if finish lt stop - step
      set complete = 0
    end
    let vx = v(x)-v(vmid)
    let error = abs(v(z)-v(x))
    linearize vx error
    let samples = floor(period/step + 0.5)
    let begin = floor(event/step + 0.5)
    let last = begin + floor(span/step + 0.5)
    let after = vx[begin, last]
    let reference = vx[last-samples, last-1]
    let band = 0.01*(vecmax(reference) - vecmin(reference))
    let x_settled = 0
    let cycle = 0
    let position = vector(samples) + 1
    while begin + (cycle+1)*samples le last - samples
      let offset = begin + cycle*samples
      let deviation = abs(vx[offset, offset+samples-1] - reference)
      let late = vecmax((deviation gt band)*position)
      if late gt 0
        let x_settled = cycle*samples + late
      end
      let cycle = cycle + 1
    end
    let z_late = vecmax((error[begin, last] gt limit)*(vector(last-begin+1)+1))
    let x_high = vecmax(after)
    let x_low = vecmin(after)
    let x_us = 1e6*x_settled*step
    let z_us = 1e6*z_late*step
    let tracking_mv = 1e3*vecmax(error[last-2*samples, last-1])

    if $complete
      echo "x_high_v_$case = $&x_high"
      echo "x_low_v_$case = $&x_low"
      echo "x_settle_us_$case = $&x_us"
      echo "z_settle_us_$case = $&z_us"
      echo "error_mv_$case = $&tracking_mv"
    end
    let worst = max($worst_settle, max(x_us, z_us))
    set worst_settle = $&worst
    let worst = max($worst_error, tracking_mv)
    set worst_error = $&worst
    destroy all
  end
end

if $complete
  echo "settle_us = $worst_settle"
  echo "error_mv = $worst_error"
else
  echo "startup: a transient stopped short, no figures"
end
.endc
.end
