* range table whose range M lacks its full scale
.param h_range_h=1 h_range_m=0 h_resistance=80k h_capacitance=2p h_bias=15u h_full_scale=5u
.param m_range_h=0 m_range_m=1 m_resistance=40k m_capacitance=4p m_bias=30u
