* class-AB follower from x to z
.subckt follower vdd vddz vss x zsense z on_a en_b nsink pb ntail ptail

* n pair, works over the top of the swing
XMN1 gate_n x tail_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion at 4 uA, gm near 110 uS, wide for a low vgs at the bottom of the swing
XMN2 mirror_n zsense tail_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNT tail_n ntail vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 7.5 uA tail with vdsat under 0.1 V, sets the one-path crossover at ss cold
XMN3 mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l near that of M16 for equal vds; 36 um2, because the lvt pfet threshold spread of this mirror moves the output-stage current
XMN4 gate_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* p pair, works over the bottom of the swing
XMP1 gate_p x tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion at 4 uA, wide for a low vsg at the top of the swing and for the offset that moves the output-stage current
XMP2 mirror_p zsense tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPT tail_p ptail vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 uA tail with vsdsat near 0.1 V
XMP3 mirror_p mirror_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=4 nf=2 ad=2.39 as=2.39 pd=17.08 ps=17.08 $ w/l near that of M17; 32 um2 for the output-stage current spread, and 3 % wider than XMP4 to cancel the systematic offset that the long loads give z
XMP4 gate_p mirror_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* balanced-current references
* each gate is tied through the gain resistor to a scaled replica of its output device, so a pair
* that leaves its input range hands its output device back to the balanced current
XMNR ref_n ref_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one quarter of M16
XMNS ref_n nsink vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=8 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ 2.8 uA, for a balanced current near 13 uA at ss cold
XRN gate_n ref_n vss sky130_fd_pr__res_high_po w=0.69 l=26.5 $ 12.5 kOhm, OTA gain near 8 dB; a lower gain lets less OTA offset reach the output-stage current, and the miller loop keeps its crossover
XMPR ref_p ref_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of M17
XMPS ref_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=2 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ 2.25 uA, scaled with XMNS
XRP gate_p ref_p vss sky130_fd_pr__res_high_po w=0.69 l=26.5 $ 12.5 kOhm

* output devices
XM16 z gate_n vddz vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 13 uA balanced, near weak inversion for gm
XM17 z gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output gates held off while powered down, so z is left high-impedance
XMQN gate_n on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular and l=0.5 for its leakage, a few fF on gate_n
XMQP gate_p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation with nulling resistors
XRZN z comp_n vss sky130_fd_pr__res_high_po w=0.69 l=32 $ about four times 1/gm16, so the left half-plane zero holds the margin at half the current with the drawn wiring
XCCN comp_n gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XRZP z comp_p vss sky130_fd_pr__res_high_po w=0.69 l=32 $ about four times 1/gm17
XCCP comp_p gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
.ends follower
