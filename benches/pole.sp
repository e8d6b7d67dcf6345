channel pole from y current to z, both ranges, x at mid-rail and 0.15 V above
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_source 0 {level}
Rrange range_source range_h 1k
.param level={vdd} input=0

Imixer vrefy y dc {input} ac 1
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z)
set appendwrite

* range H at mid-rail and 0.15 V up
ac dec 40 10k 100meg
let gain = mag(v(z))
meas ac low find gain at=10k
let edge = low/sqrt(2)
write pole.raw v(z)
meas ac h_mid when gain=edge fall=1
set h_mid = $&h_mid
alterparam input = -1.875u
reset
ac dec 40 10k 100meg
let gain = mag(v(z))
meas ac low find gain at=10k
let edge = low/sqrt(2)
meas ac h_up when gain=edge fall=1
set h_up = $&h_up

* range L at mid-rail and 0.15 V up
alterparam level = 0
alterparam input = 0
reset
ac dec 40 10k 100meg
let gain = mag(v(z))
meas ac low find gain at=10k
let edge = low/sqrt(2)
write pole.raw v(z)
meas ac l_mid when gain=edge fall=1
set l_mid = $&l_mid
alterparam input = -7.5u
reset
ac dec 40 10k 100meg
let gain = mag(v(z))
meas ac low find gain at=10k
let edge = low/sqrt(2)
meas ac l_up when gain=edge fall=1
set l_up = $&l_up

let pole_h_mid = $h_mid/1e6
let pole_h_up = $h_up/1e6
let pole_l_mid = $l_mid/1e6
let pole_l_up = $l_up/1e6
let shift_h = 100*abs($h_up/$h_mid - 1)
let shift_l = 100*abs($l_up/$l_mid - 1)
echo "pole_h_mid_mhz = $&pole_h_mid"
echo "pole_h_up_mhz = $&pole_h_up"
echo "pole_l_mid_mhz = $&pole_l_mid"
echo "pole_l_up_mhz = $&pole_l_up"
echo "switch_shift_pct = $&shift_l"
echo "range_h_shift_pct = $&shift_h"
.endc
.end
