* gain network at x
.subckt network x vmid rtap ctap vss
XRH x vmid vss sky130_fd_pr__res_high_po w=0.69 l=168.8 $ 80 kOhm, range H gain
XRL x rtap vss sky130_fd_pr__res_high_po w=0.69 l=55.5 $ 26.7 kOhm, with 80 kOhm gives 20 kOhm in range L
XCH x vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 2 pF less the parasitics at x
XCL ctap vss sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ 6 pF added in range L
.ends network
