* conveyor core
.include ycg.spice
.include xmirror.spice
.include follower.spice
.include bias.spice
.include range.spice

.subckt core vdd vddz vss y ysense x z zsense vrefy vmid ibias range_h rtap ctap
Xycg vdd vss y ysense vrefy drain nsink nsink_l ncas ncas_l pb pcas ycg
Xxmirror vdd vss drain x gate_l nsink nsink_l ncas ncas_l pcasx pcasx_l xmirror
Xfollower vdd vddz vss x zsense z nsink pb ntail ptail follower
Xbias vdd vss ibias range_h range_l nsink nsink_l ncas ncas_l pb pcas pcasx pcasx_l ntail ptail bias
Xrange vdd vss range_h range_l drain gate_l vmid rtap x ctap range
.ends core
