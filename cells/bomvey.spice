* conveyor with its gain network
.include core.spice
.include network.spice

.subckt bomvey vdd vss y x z vrefy vmid ibias range_h range_m en
Xcore vdd vdd vss y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l vss network
.ends bomvey
