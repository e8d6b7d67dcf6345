supply rejection from vdd to z at 100 kHz and 1 MHz, both ranges
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 dc {vdd} ac 1
Vrange range_source 0 {range*vdd}
Rrange range_source range_h 1k
.param range=1

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h bomvey
Cz z 0 2p

* vrefy and vmid come from quiet references; the bias source and its 10 MOhm return to vdd,
* as a bias generator on the same supply would
.control
set num_threads=1
save v(z) v(vmid)
ac lin 1 100k 100k
let psrr_h_100k = -db(v(z)-v(vmid))
set psrr_h_100k = "$&psrr_h_100k"
ac lin 1 1meg 1meg
let psrr_h_1m = -db(v(z)-v(vmid))
set psrr_h_1m = "$&psrr_h_1m"
alterparam range=0
reset
ac lin 1 100k 100k
let psrr_l_100k = -db(v(z)-v(vmid))
set psrr_l_100k = "$&psrr_l_100k"
ac lin 1 1meg 1meg
let psrr_l_1m = -db(v(z)-v(vmid))
echo "psrr_h_100k_db = $psrr_h_100k"
echo "psrr_h_1m_db = $psrr_h_1m"
echo "psrr_l_100k_db = $psrr_l_100k"
echo "psrr_l_1m_db = $&psrr_l_1m"
.endc
.end
