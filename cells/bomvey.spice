* conveyor with its gain network
.include core.spice
.include network.spice

.subckt bomvey vdd vss y x z vrefy vmid ibias range_h
Xcore vdd vdd vss y y x z z vrefy vmid ibias range_h rtap ctap core
Xnetwork x vmid rtap ctap vss network
.ends bomvey
