* model with round parameters: transimpedance, y port and input noise
Vdd vdd 0 1.8
Vrefy vrefy 0 0.45
Vmid vmid 0 0.9
Ibias vdd ibias 1u
Vrange range_h 0 1.8
Vrange_m range_m 0 0
Ven en 0 1.8
Imixer vrefy y dc 0 ac 1
N1 vdd 0 y x z vrefy vmid ibias range_h range_m en conveyor
Cz z 0 2p
.model conveyor bomvey beta_h=1 alpha_h=1 rn_h=80k rx_h=1e12 gm_h=400u ay_h=300 fy_h=30meg
+ cy_h=0 cx_h=0 cn_h=2p fm_h=5meg sw_h=25e-24 fc_h=10k vz_h=0 vy_h=0 ix_h=0
.control
set num_threads=1
ac lin 1 1k 1k
let transimpedance = mag(v(z)-v(vmid))
echo "transimpedance_1k = $&transimpedance"
ac lin 1 100k 100k
let port = mag(v(y)-v(vrefy))
echo "y_port_100k = $&port"
noise v(z,vmid) Imixer lin 1 100k 100k 1
setplot noise1
echo "input_noise_100k = $&inoise_spectrum"
.endc
.end
