* range decoder, power-down of the mirror gate lines, and the network switches
* range H: range_h high; range M: range_h low, range_m high; range L: both low
.subckt range vdd vss range_h range_m en on_a en_b on_m on_m_b on_l on_l_b nsink drain gate_b gate_c
+ vmid x rtap_m ctap_m rtap_l ctap_l

* decoder, on_a = en, on_m = en.!range_h, on_l = en.!range_h.!range_m
* regular devices at l=0.5 throughout, because the decoder sets the power-down leakage
XMD1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the en pin sees this inverter alone
XMD2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 on_a en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the power-down pull-up gates
XMD4 on_a en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 range_h_b range_h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 range_h_b range_h vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand2 of en and range_m, so a floating range_m draws nothing while en is low
XMD7 range_m_b range_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD23 range_m_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds range_m_b high while powered down
XMD24 range_m_b en stack_pin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while powered down, whatever level range_m floats to
XMD8 stack_pin range_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter width

* nand2 for on_m
XMD9 on_m_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 on_m_b range_h_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 on_m_b en stack_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the inverter width
XMD12 stack_m range_h_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 on_m on_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the section M and unit B switch gates
XMD14 on_m on_m_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand3 for on_l
XMD15 on_l_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD16 on_l_b range_h_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD17 on_l_b range_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD18 on_l_b en stack_l1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series, three times the inverter width
XMD19 stack_l1 range_h_b stack_l2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD20 stack_l2 range_m_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD21 on_l on_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the section L and unit C switch gates
XMD22 on_l on_l_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak pull-down on range_m, so an open pin selects range L as in the two-range design
* the series nfet on en stops the current while powered down with range_m driven high
XMP1 range_m nsink pull vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one fifth of a sink finger, 0.5 uA from a pin held high
XMP2 pull on_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode line of the mirror held at vdd while powered down
XMK1 drain on_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 keeps its leakage into the diode line under 1 nA at ff hot

* gates of mirror units B and C
* the line sits one vsg below vdd, so neither half conducts at every corner: at cold fs the
* nfet has no overdrive left and only an lvt pfet carries the line. The pfet is 1 um long,
* because the off switch has 0.9 V across it at vgs 0 and its leakage into the diode line moves x
XMG1 gate_b on_m drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the line at ss cold; off with its gate 0.9 V below the line
XMG2 gate_b on_m_b drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the line at cold fs; its leakage moves the range-H z offset by under 1 mV at ff hot
XMG3 gate_b on_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds unit B off
XMG4 gate_c on_l drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMG5 gate_c on_l_b drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG6 gate_c on_l vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds unit C off

* section M, resistor and capacitor each switched at the vmid end
* each switch sits at a fixed potential with a fixed gate drive, so it is a plain conductance.
* the clamp shorts the capacitor of an off section, so its tap follows x and it holds no charge
XMRM1 rtap_m on_m vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of section L, in series with twice its resistor
XMRM2 rtap_m on_m_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps at fast corners only
XMCM1 ctap_m on_m vmid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.4 kOhm with the pfet at ss cold, a zero near 33 MHz with 2 pF
XMCM2 ctap_m on_m_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ takes half the current where the nfet is slow (fs cold)
XMKM1 ctap_m on_m_b x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the tap's own charge
XMKM2 ctap_m on_m x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the top of the swing, where the nfet is off

* section L, twice the capacitance of section M
XMRL1 rtap_l on_l vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.54 kOhm with the pfet at ss cold, 1.3 % of the 40 kOhm it closes
XMRL2 rtap_l on_l_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCL1 ctap_l on_l vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice section M for the same zero with 4 pF
XMCL2 ctap_l on_l_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKL1 ctap_l on_l_b x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as section M, since the tap's charge is all it carries
XMKL2 ctap_l on_l x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends range
