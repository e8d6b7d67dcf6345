* ranges: pin levels, gain resistance, channel capacitance, y and x bias sinks, full scale
.param h_range_h=1 h_range_m=0 h_resistance=80k h_capacitance=2p h_bias=15u h_full_scale=5u
.param m_range_h=0 m_range_m=1 m_resistance=40k m_capacitance=4p m_bias=30u m_full_scale=10u
.param l_range_h=0 l_range_m=0 l_resistance=20k l_capacitance=8p l_bias=45u l_full_scale=20u

* the range that a deck picks by number (0 H, 1 M, 2 L)
.param pick=0
.param pick_range_h={pick==0 ? h_range_h : (pick==1 ? m_range_h : l_range_h)}
.param pick_range_m={pick==0 ? h_range_m : (pick==1 ? m_range_m : l_range_m)}
.param pick_resistance={pick==0 ? h_resistance : (pick==1 ? m_resistance : l_resistance)}
.param pick_capacitance={pick==0 ? h_capacitance : (pick==1 ? m_capacitance : l_capacitance)}
.param pick_bias={pick==0 ? h_bias : (pick==1 ? m_bias : l_bias)}
.param pick_full_scale={pick==0 ? h_full_scale : (pick==1 ? m_full_scale : l_full_scale)}
