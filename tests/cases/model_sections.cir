* model admittance at x: switched sections and swing capacitance, ranges L, M and H
Vdd vdd 0 1.8
Vrefy vrefy 0 0.45
Vmid vmid 0 0.9
Ibias vdd ibias 1u
Vrange range_h 0 0
Vrange_m range_m 0 0
Ven en 0 1.8
Rmixer y vrefy 10k
Vx x vmid dc 0.1 ac 1
N1 vdd 0 y x z vrefy vmid ibias range_h range_m en conveyor
Cz z 0 2p
.model conveyor bomvey rx_h=1e12 rx_m=1e12 rx_l=1e12 rn_h=80k rn_m=40k rn_l=20k
+ cx_h=0.4p cx_m=0.45p cx_l=0.5p cn_h=1.5p cn_m=1.2p cn_l=1p
+ cx1_h=-0.2p cx1_m=0.5p cx1_l=1p cx2_l=2p cx3_l=-3p cx4_l=4p cx5_l=-5p xspan=0.4
+ cs_m=2p cs_l=4p gs_m=2.5m gs_l=5m
.control
set num_threads=1
ac lin 1 10k 10k
let capacitance = imag(-i(vx))/(2*pi*10e3)
echo "capacitance_l_01 = $&capacitance"
ac lin 1 10meg 10meg
let conductance = real(-i(vx))
let susceptance = imag(-i(vx))
echo "conductance_l_01 = $&conductance"
echo "susceptance_l_01 = $&susceptance"
alter vx dc = 0.5
ac lin 1 10k 10k
let capacitance = imag(-i(vx))/(2*pi*10e3)
echo "capacitance_l_05 = $&capacitance"
ac lin 1 10meg 10meg
let conductance = real(-i(vx))
let susceptance = imag(-i(vx))
echo "conductance_l_05 = $&conductance"
echo "susceptance_l_05 = $&susceptance"
alter vx dc = 0.1
alter vrange_m dc = 1.8
ac lin 1 10k 10k
let capacitance = imag(-i(vx))/(2*pi*10e3)
echo "capacitance_m_01 = $&capacitance"
ac lin 1 10meg 10meg
let conductance = real(-i(vx))
let susceptance = imag(-i(vx))
echo "conductance_m_01 = $&conductance"
echo "susceptance_m_01 = $&susceptance"
alter vrange dc = 1.8
ac lin 1 10k 10k
let capacitance = imag(-i(vx))/(2*pi*10e3)
echo "capacitance_h_01 = $&capacitance"
ac lin 1 10meg 10meg
let conductance = real(-i(vx))
let susceptance = imag(-i(vx))
echo "conductance_h_01 = $&conductance"
echo "susceptance_h_01 = $&susceptance"
alter vrange dc = 0
alter ven dc = 0
ac lin 1 10k 10k
let capacitance = imag(-i(vx))/(2*pi*10e3)
echo "capacitance_off_01 = $&capacitance"
let conductance = real(-i(vx))
echo "conductance_off_01 = $&conductance"
.endc
.end
