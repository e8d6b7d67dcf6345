i/q pair gain and phase mismatch, crosstalk from i to q, quiescent power and power-down current
.include cells/bomvey_iq.spice
.include benches/iq_fixture.spice

Vdd vdd 0 {vdd}
Vsupply vdd supply 0
Ven en_source 0 {vdd}
Vrange_h range_h_source 0 {h_range_h*vdd}
Vrange_m range_m_source 0 {h_range_m*vdd}

* mixer models with equal ac currents, q at 90 degrees to i, each pin current through an ammeter
Imixer_i vrefy mixer_i dc 0 ac 1 0
Rmixer_i mixer_i vrefy 10k
Cmixer_i mixer_i vrefy 1p
Vy_i mixer_i y_i 0
Imixer_q vrefy mixer_q dc 0 ac 1 90
Rmixer_q mixer_q vrefy 10k
Cmixer_q mixer_q vrefy 1p
Vy_q mixer_q y_q 0

Xdut supply 0 y_i y_q x_i x_q z_i z_q ibias ibias_q vrefy vmid range_h range_m en bomvey_iq
Cz_i z_i 0 2p
Cz_q z_q 0 2p

.csparam range_h_h={h_range_h*vdd} range_h_m={m_range_h*vdd} range_h_l={l_range_h*vdd}
.csparam range_m_h={h_range_m*vdd} range_m_m={m_range_m*vdd} range_m_l={l_range_m*vdd}
.csparam supply={vdd}

.control
set num_threads=1
save v(z_i) v(z_q) v(vmid) i(vy_i) i(vy_q) i(vsupply)
let bad = 1e99
let valid = 1
let gain_worst = 0
let phase_worst = 0
set ranges = ( h m l )
set states = ( h0_m0 h0_m1 h1_m0 h1_m1 )

* results live in the const plot, so they must exist before the first analysis
foreach range $ranges
  let power_{$range} = bad
  let gain_low_{$range} = bad
  let gain_high_{$range} = bad
  let phase_high_{$range} = bad
  let crosstalk_low_{$range} = bad
  let crosstalk_high_{$range} = bad
end
foreach state $states
  let supply_{$state} = bad
end
let power_down = 0
let index = 0

foreach range $ranges
  let level = range_h_{$range}
  alter vrange_h dc = $&level
  let level = range_m_{$range}
  alter vrange_m dc = $&level

  * quiescent power
  op
  let power_{$range} = 1e3*i(vsupply)*supply
  * an operating point that failed leaves the last plot's vectors, or none
  let valid = valid and (length(power_{$range}) eq 1) and (power_{$range} lt bad)

  * both channels driven, transfer taken at the pins
  alter imixer_q acmag = 1
  ac dec 10 10k 10meg
  let ratio = ((v(z_i)-v(vmid))/i(vy_i))/((v(z_q)-v(vmid))/i(vy_q))
  let gain = db(ratio)
  let phase = 180/pi*ph(ratio)
  let gain_low = bad
  let gain_high = bad
  let phase_high = bad
  meas ac gain_low find gain at=100k
  meas ac gain_high find gain at=1meg
  meas ac phase_high find phase at=1meg
  let valid = valid and (gain_low lt bad) and (gain_high lt bad) and (phase_high lt bad)
  let gain_low_{$range} = gain_low
  let gain_high_{$range} = gain_high
  let phase_high_{$range} = phase_high
  let gain_worst = max(gain_worst, max(abs(gain_low), abs(gain_high)))
  let phase_worst = max(phase_worst, abs(phase_high))

  * i alone
  alter imixer_q acmag = 0
  ac dec 10 10k 10meg
  let crosstalk = db((v(z_q)-v(vmid))/(v(z_i)-v(vmid)))
  let crosstalk_low = bad
  let crosstalk_high = bad
  meas ac crosstalk_low find crosstalk at=100k
  meas ac crosstalk_high find crosstalk at=1meg
  let valid = valid and (crosstalk_low lt bad) and (crosstalk_high lt bad)
  let crosstalk_low_{$range} = crosstalk_low
  let crosstalk_high_{$range} = crosstalk_high
end

* en low with both bias inputs driven, range pins in each of their four states
* the operating point gives the settled leakage, because a transient at tt still reads about
* twice that 1 ms after en falls, while the powered-down nodes discharge
alter ven dc = 0
foreach state $states
  let level = supply*floor(index/2)
  alter vrange_h dc = $&level
  let level = supply*(index - 2*floor(index/2))
  alter vrange_m dc = $&level
  op
  let supply_{$state} = 1e6*i(vsupply)
  let valid = valid and (length(supply_{$state}) eq 1) and (supply_{$state} lt bad)
  let power_down = max(power_down, supply_{$state})
  let index = index + 1
end

if valid
  echo "gain_mismatch_db = $&gain_worst"
  echo "phase_mismatch_deg = $&phase_worst"
  foreach range $ranges
    let value = gain_low_{$range}
    echo "gain_mismatch_db_100khz_{$range} = $&value"
    let value = gain_high_{$range}
    echo "gain_mismatch_db_1mhz_{$range} = $&value"
    let value = phase_high_{$range}
    echo "phase_mismatch_deg_1mhz_{$range} = $&value"
    let value = crosstalk_low_{$range}
    echo "crosstalk_db_100khz_{$range} = $&value"
    let value = crosstalk_high_{$range}
    echo "crosstalk_db_1mhz_{$range} = $&value"
  end
  foreach range $ranges
    let value = power_{$range}
    echo "range_{$range}_mw = $&value"
  end
  foreach state $states
    let value = supply_{$state}
    echo "supply_ua_{$state} = $&value"
  end
  echo "power_down_ua = $&power_down"
else
  echo "iq_match: a measurement failed, no figures"
end
.endc
.end
