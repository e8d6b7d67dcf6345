* range table with a value that is not a number
.param h_range_h=1 h_range_m=0 h_resistance=80kohm? h_capacitance=2p h_bias=15u h_full_scale=5u
