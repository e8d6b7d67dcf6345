* reference networks, one per range, taps tied as that range ties them, 0.1 V across each,
* so a deck can read the network's own resistance at the corner
Vnetwork_mid network_mid 0 {vdd/2}
Vnetwork_drive network_drive 0 {vdd/2+0.1}
Vnetwork_h network_drive network_h 0
Xnetwork_h network_h network_mid rtap_h_m network_mid rtap_h_l network_mid 0 network
Rrtap_h_m rtap_h_m 0 1g
Rrtap_h_l rtap_h_l 0 1g
Vnetwork_m network_drive network_m 0
Xnetwork_m network_m network_mid network_mid network_m rtap_m_l network_mid 0 network
Rrtap_m_l rtap_m_l 0 1g
Vnetwork_l network_drive network_l 0
Xnetwork_l network_l network_mid network_mid network_l network_mid network_l 0 network
