* regulated common gate at y
.subckt ycg vdd vss y ysense vrefy drain en_b nsink nsink_b nsink_c ncas ncas_b ncas_c pb pcas

* common gate
XM1a drain g1 y vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w/l 160 in all, weak inversion up to 61 uA keeps vds near 0.1 V
XM1b drain g1 y vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1c drain g1 y vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1d drain g1 y vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair and tail
XMYT tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA tail, sets the noise of the amplifier
XMY1 fold_a vrefy tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion for gm and noise, lvt for the 0.45 V input, 100 um2 each keeps the pair's offset near 1.5 mV, fingers interdigitate ABBA
XMY2 fold_b ysense tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=29 as=29 pd=200.58 ps=200.58

* folding sinks
XMY3 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=35 l=8 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 17.5 uA, 8 uA of pair and 9.5 uA of branch
XMY4 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=35 l=8 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMY5 mirror ncas fold_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vov, holds the fold nodes about 30 mV above the saturation of the folding sinks
XMY6 g1 ncas fold_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded top mirror
XMY7 top_a mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id near 8 and 160 um2 hold its share of the offset to 0.6 mV, lvt keeps the mirror node high enough for the nfet cascode
XMY8 top_b mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMY9 mirror pcas top_a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vov leaves the mirror 0.2 V of vsd at ss cold, where g1 must reach 1.25 V
XMY10 g1 pcas top_b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* compensation at the gate of M1
XCY g1 vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.57 pF dominant pole, loop crossover near 7 MHz, so |Z_Y| at 1 MHz stays small against the mixer

* gate of M1 held at vss while powered down
XMQ1 g1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular and l=0.5 for its leakage, a few fF on g1

* cascoded y sink, one unit in range H, two in range M, three in range L
XMS1 sink_a nsink vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 uA unit, same as the x sink
XMS2 sink_b nsink_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMS3 sink_c nsink_c vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* the cascodes give the y and x sinks equal vds, so their currents match at every corner
XMSC1 y ncas sink_a vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 0.2 V of vds at y against 0.09 V vdsat
XMSC2 y ncas_b sink_b vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSC3 y ncas_c sink_c vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends ycg
