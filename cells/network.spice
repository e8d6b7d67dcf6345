* gain network at x, a thermometer of an always-on part and sections M and L
.subckt network x vmid rtap_m ctap_m rtap_l ctap_l vss

* each resistor is listed as its drawn segments, because every res_high_po device adds its own
* head of about 0.41 kOhm; a segment of 20.115 um reads 10.0 kOhm at tt in the models that signoff supplies

* always on, range H
XRA1 x a1 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA2 a1 a2 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA3 a2 a3 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA4 a3 a4 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA5 a4 a5 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA6 a5 a6 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA7 a6 a7 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRA8 a7 vmid vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XCA x vss sky130_fd_pr__cap_mim_m3_1 w=22.64 l=22.64 $ 2 pF less the drawn capacitance at x of the core, the network and the top cell wiring

* section M, added in ranges M and L; with the always-on part 40 kOhm
XRM1 x m1 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM2 m1 m2 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM3 m2 m3 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM4 m3 m4 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM5 m4 m5 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM6 m5 m6 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM7 m6 m7 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XRM8 m7 rtap_m vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one eighth of 80 kOhm
XCM x ctap_m sky130_fd_pr__cap_mim_m3_1 w=31.84 l=31.84 $ 2 pF, bottom plate on the tap so that its substrate capacitance sits at vmid while on

* section L, added in range L; with the rest 20 kOhm
XRL1 x l1 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one quarter of 40 kOhm
XRL2 l1 l2 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one quarter of 40 kOhm
XRL3 l2 l3 vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one quarter of 40 kOhm
XRL4 l3 rtap_l vss sky130_fd_pr__res_high_po w=0.69 l=20.115 $ one quarter of 40 kOhm
XCL x ctap_l sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4 $ 4 pF, as section M
.ends network
