* gain network at x, a thermometer of an always-on part and sections M and L
.subckt network x vmid rtap_m ctap_m rtap_l ctap_l vss

* always on, range H
XRA x vmid vss sky130_fd_pr__res_high_po w=0.69 l=168.8 $ 80 kOhm
XCA x vss sky130_fd_pr__cap_mim_m3_1 w=24.05 l=24.05 $ 2 pF less the drawn capacitance of the core at x

* section M, added in ranges M and L
XRM x rtap_m vss sky130_fd_pr__res_high_po w=0.69 l=168.8 $ 80 kOhm, with the always-on part gives 40 kOhm
XCM ctap_m vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF less its switch and tap

* section L, added in range L
XRL x rtap_l vss sky130_fd_pr__res_high_po w=0.69 l=83.8 $ 40 kOhm, with the rest gives 20 kOhm
XCL ctap_l vss sky130_fd_pr__cap_mim_m3_1 w=42.5 l=42.5 $ 4 pF less its switch and tap
.ends network
