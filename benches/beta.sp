dc current gain with x clamped to vmid, range H
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

* x clamp, current leaving x through the ammeter
Vclamp x vmid 0

.control
set num_threads=1
save i(vclamp)
dc Imixer -4u 4u 0.5u

* least-squares slope of the x current against the y current
let input = vector(17)*0.5u-4u
let output = i(vclamp)
let input_mean = mean(input)
let output_mean = mean(output)
let slope = mean((input-input_mean)*(output-output_mean))/mean((input-input_mean)^2)
let beta = -slope
let error = 100*(beta-1)
echo "error_pct = $&error"
.endc
.end
