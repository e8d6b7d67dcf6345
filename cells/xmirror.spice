* x mirror and x sink
.subckt xmirror vdd vss drain x gate_b gate_c nsink nsink_b nsink_c ncas ncas_b ncas_c pcasx pcasx_b pcasx_c

* unit A, always on
XM6a1 top6_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98 $ 233 um2 per device in four fingers, beta -1.82 % at mean less 3 sigma at ss cold; w/l 4.5, the overdrive the top of the x window leaves
XM6a2 top6_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6a3 top6_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6a4 top6_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7a1 top_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98 $ same fingers as M6 for matching
XM7a2 top_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7a3 top_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7a4 top_a drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98

* unit B in ranges M and L, unit C in range L
XM6b1 top6_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6b2 top6_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6b3 top6_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6b4 top6_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7b1 top_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7b2 top_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7b3 top_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7b4 top_b gate_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6c1 top6_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6c2 top6_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6c3 top6_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM6c4 top6_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7c1 top_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7c2 top_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7c3 top_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98
XM7c4 top_c gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.2 l=3.6 ad=4.698 as=4.698 pd=32.98 ps=32.98

* cascodes, one per unit and device
* M6 takes its gate below its own cascode, so M6 and M7 see the same vsd at every corner while
* the drain of M1 still sits one vsg below vdd
XM6Ca drain pcasx top6_a vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ same density as the M7 cascode
XM6Cb drain pcasx_b top6_b vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM6Cc drain pcasx_c top6_c vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM7Ca x pcasx top_a vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ as narrow as the top of the x window allows, for less capacitance at x
XM7Cb x pcasx_b top_b vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM7Cc x pcasx_c top_c vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58

* cascoded x sink, same units as the y sink
XMX1 sink_a nsink vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 uA unit on the y sink gate line, so line noise cancels at x
XMX2 sink_b nsink_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMX3 sink_c nsink_c vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMXC1 x ncas sink_a vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, vdsat near 0.09 V, so x reaches down to 0.37 V at ss hot
XMXC2 x ncas_b sink_b vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMXC3 x ncas_c sink_c vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends xmirror
