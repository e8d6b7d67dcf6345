* i and q conveyors sharing supply, references, range pins and en
.include bomvey.spice

.subckt bomvey_iq vdd vss y_i y_q x_i x_q z_i z_q ibias_i ibias_q vrefy vmid range_h range_m en
Xi vdd vss y_i x_i z_i vrefy vmid ibias_i range_h range_m en bomvey
Xq vdd vss y_q x_q z_q vrefy vmid ibias_q range_h range_m en bomvey
.ends bomvey_iq
