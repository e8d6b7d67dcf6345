* gain network at x
.subckt network x vmid rtap ctap vss
XRH x vmid vss sky130_fd_pr__res_high_po w=0.69 l=168.8 $ 80 kOhm, range H gain
XRL x rtap vss sky130_fd_pr__res_high_po w=0.69 l=55.5 $ 26.7 kOhm, with 80 kOhm gives 20 kOhm in range L
XCH x vss sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6 $ 2 pF less the drawn capacitance at x, for a 1 MHz pole in range H
XCL ctap vss sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4 $ 6 pF less the switch and wiring at ctap, for a 1 MHz pole in range L
.ends network
