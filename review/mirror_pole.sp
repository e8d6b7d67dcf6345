current gain from y to x against frequency, x held at vmid
.include cells/bomvey.spice

Vdd vdd 0 {vdd}

* bench surroundings
Vrefy refy_source 0 0.45
Rrefy refy_source vrefy 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 100
Ibias vdd ibias 1u
Ribias vdd ibias 10meg
Vrange range_source 0 {vdd}
Rrange range_source range_h 1k
Vrange_m range_m_source 0 0
Rrange_m range_m_source range_m 1k
Ven en_source 0 {vdd}
Ren en_source en 1k

* mixer, with an ammeter into the y port
Imixer vrefy mixer dc 0 ac 1
Rmixer mixer vrefy 10k
Cmixer mixer vrefy 1p
Vy mixer y 0

* core alone, x clamped
Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Cz z 0 2p
Crtap_m rtap_m 0 1f
Cctap_m ctap_m 0 1f
Crtap_l rtap_l 0 1f
Cctap_l ctap_l 0 1f
Vx x_clamp 0 {vdd/2}
Vamm_x x_clamp x 0

.control
set num_threads=1
save i(vy) i(vamm_x)

ac dec 50 1k 1g
let gain = abs(i(vamm_x)/i(vy))
let gain_low = gain[0]
let gain_3db = gain_low/sqrt(2)
let peaking = 20*log10(vecmax(gain)/gain_low)
meas ac mirror_pole_h_hz when gain=gain_3db fall=1
echo "gain_1khz_h = $&gain_low"
echo "peaking_h_db = $&peaking"

alter vrange dc = 0
ac dec 50 1k 1g
let gain = abs(i(vamm_x)/i(vy))
let gain_low = gain[0]
let gain_3db = gain_low/sqrt(2)
let peaking = 20*log10(vecmax(gain)/gain_low)
meas ac mirror_pole_l_hz when gain=gain_3db fall=1
echo "gain_1khz_l = $&gain_low"
echo "peaking_l_db = $&peaking"
.endc
.end
