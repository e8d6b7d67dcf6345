channel pole from y current to z in each range, x at mid-rail and 0.15 V above
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {pick_range_h*vdd}
Vrange_m range_m_source 0 {pick_range_m*vdd}
Ven en_source 0 {vdd}
.param shift=0

* the dc input moves x by shift over the range's gain resistance
Imixer vrefy y dc {-shift/pick_resistance} ac 1
Rmixer y vrefy 10k
Cmixer y vrefy 1p

* ac current into x alone, for the capacitance there
Iprobe 0 x dc 0 ac 0

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(x)
set appendwrite
set names = ( h m l )
foreach pick 0 1 2
  alterparam pick = $pick
  foreach shift 0 0.15
    alterparam shift = $shift
    reset
    ac dec 40 10k 100meg
    let gain = mag(v(z))
    meas ac low find gain at=10k
    let edge = low/sqrt(2)
    meas ac pole when gain=edge fall=1
    if $shift = 0
      write pole.raw v(z)
      set mid = $&pole
    else
      set up = $&pole
    end
    destroy all
  end
  let index = $pick + 1
  set name = $names[$&index]
  let mid_mhz = $mid/1e6
  let up_mhz = $up/1e6
  let shift_pct = 100*abs($up/$mid - 1)
  let error_pct = 100*abs($mid/1e6 - 1)
  echo "pole_mid_mhz_$name = $&mid_mhz"
  echo "pole_up_mhz_$name = $&up_mhz"
  echo "shift_pct_$name = $&shift_pct"
  echo "pole_error_pct_$name = $&error_pct"
  set error_$name = $&error_pct
end
let worst = max($error_h, max($error_m, $error_l))
echo "pole_error_pct = $&worst"

* every capacitance at x in range H, network capacitor included, from the admittance at 1 MHz
alterparam pick = 0
alterparam shift = 0
reset
alter imixer acmag = 0
alter iprobe acmag = 1
ac lin 1 1meg 1meg
let admittance = 1/v(x)
let x_total_pf = 1e12*imag(admittance)/(2*pi*1e6)
echo "x_capacitance_total_h_pf = $&x_total_pf"
.endc
.end
