y-port impedance at 100 kHz, range H
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

* mixer model with a unit ac test current, the port current taken through an ammeter
Imixer vrefy y dc 0 ac 1
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Vport y port 0
Xdut vdd 0 port x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
* the port is held at vrefy, which moves with the test current through its 100 Ohm feed
save v(port) v(vrefy) i(vport)
ac lin 1 100k 100k
let impedance = mag((v(port)-v(vrefy))/i(vport))
echo "impedance_ohm = $&impedance"
.endc
.end
