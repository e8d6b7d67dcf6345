* bias lines from the 1 uA input
* nfet sinks on nsink are built of 2.5 uA fingers (w=5 l=8), pfet sources on pb of 2 uA fingers (w=2 l=2)
.subckt bias vdd vss ibias on_a en_b on_m on_m_b on_l on_l_b nsink nsink_b nsink_c ncas ncas_b ncas_c
+ pb pcas pcasx pcasx_b pcasx_c ntail ptail

* input diode and its copies
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, 64 um2 for the match of the channels' sink lines
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA into the pfet diode, at XMB0's l
XMB2 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA out of the pcas diode
XMB3 pcasx ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA out of the pcasx diode

* pfet line
XMB4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 2 uA finger
XMB7 ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA into the cascode diode
XMB21 ntail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 2.5 uA into the follower tail diode
XMB22 ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA out of the follower tail diode

* sink line, on its own pfet diode
* the pb copies elsewhere are short (l=2), so this line gets a long diode of its own for matching
XMB5 psink ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA into the sink line's pfet diode
XMB34 psink psink vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA, the pb diode at six times w and l
XMB6 nsink psink vdd vdd sky130_fd_pr__pfet_01v8 w=28.7 l=12 nf=2 ad=8.32 as=8.32 pd=57.98 ps=57.98 $ 5.2 uA into the sink diode, where the ratio to XMB34 alone gives 4.8 uA; w set by simulation so that the sink units keep 15 uA

* nfet lines
XMB8 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of the sinks at twice the line current, vov near 0.19 V, twice the area of one finger for the match of the channels' sinks
XMB9 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ long diode puts the sinks 35 mV to 50 mV above their vdsat

* follower tail lines
* low-vov tails let each follower pair work 0.15 V further out, so at ss cold both pairs cover the swing
XMB23 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the n tail, vov near 0.05 V
XMB24 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of the p tail, vov near 0.1 V

* pfet cascode line
XMB10 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vov near 0.25 V leaves the y amplifier tops 0.2 V of vsd
XMB11 pcasx pcasx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=3 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ splits the top of the x window evenly between M7 and its cascode at ss_hot

* power-down: the input current taken to vss, so the diode and its copies turn off together
* and no pull below fights a live copy; every line then sits on the rail that turns it off
* regular devices at l=0.5, because they set the leakage while powered down
XMQ0 ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 1 uA with ibias near 10 mV
XMQ1 pb on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lines to vdd
XMQ2 pcas on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3 pcasx on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4 ptail on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ8 psink on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ5 nsink en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lines to vss
XMQ6 ncas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ7 ntail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit B lines, on in ranges M and L
* the cascodes of an off unit are driven hard off, because an off unit whose cascode is merely
* starved leaves a floating node that loads x with a voltage-dependent capacitance
XMB12 nsink_b on_m nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate line only, no dc current
XMB13 nsink_b on_m_b nsink vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet half of the gate-line switch
XMB14 nsink_b on_m_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the unit off
XMB15 ncas_b on_m ncas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB16 ncas_b on_m_b ncas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB17 ncas_b on_m_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB18 pcasx_b on_m pcasx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB19 pcasx_b on_m_b pcasx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries pcasx near vdd, where the nfet is off
XMB20 pcasx_b on_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit C lines, on in range L
XMB25 nsink_c on_l nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB26 nsink_c on_l_b nsink vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB27 nsink_c on_l_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB28 ncas_c on_l ncas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB29 ncas_c on_l_b ncas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB30 ncas_c on_l_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB31 pcasx_c on_l pcasx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB32 pcasx_c on_l_b pcasx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB33 pcasx_c on_l vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
