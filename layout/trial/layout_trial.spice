* layout trial: bias diodes, a pfet tail, an lvt pair, nfet loads, two resistors and two MIMs
.subckt layout_trial vdd vss bias nbias in_a in_b out_a out_b vr1 vr2 cap_top
XMP2 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=5 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMP1 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XMA out_a in_a tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.2 as=0.6 pd=8.6 ps=4.3
XMB out_b in_b tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.6 as=0.6 pd=4.3 ps=4.3
XMN3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMN1 out_a nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.6 as=0.3 pd=4.6 ps=2.3
XMN2 out_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XR1 out_a vr1 vss sky130_fd_pr__res_high_po w=0.69 l=8
XR2 out_b vr2 vss sky130_fd_pr__res_high_po w=0.69 l=53
XC1 cap_top out_b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 cap_top vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends layout_trial
