* conveyor core
.include ycg.spice
.include xmirror.spice
.include follower.spice
.include bias.spice
.include range.spice

.subckt core vdd vddz vss y ysense x z zsense vrefy vmid ibias range_h range_m en
+ rtap_m ctap_m rtap_l ctap_l
Xycg vdd vss y ysense vrefy drain en_b nsink nsink_b nsink_c ncas ncas_b ncas_c pb pcas ycg
Xxmirror vdd vss drain x gate_b gate_c nsink nsink_b nsink_c ncas ncas_b ncas_c pcasx pcasx_b
+ pcasx_c xmirror
Xfollower vdd vddz vss x zsense z on_a en_b nsink pb ntail ptail follower
Xbias vdd vss ibias on_a en_b on_m on_m_b on_l on_l_b nsink nsink_b nsink_c ncas ncas_b ncas_c
+ pb pcas pcasx pcasx_b pcasx_c ntail ptail bias
Xrange vdd vss range_h range_m en on_a en_b on_m on_m_b on_l on_l_b nsink drain gate_b gate_c
+ vmid x rtap_m ctap_m rtap_l ctap_l range
.ends core
