* range select: range_h high is 80 kOhm and 2 pF, low is 20 kOhm and 8 pF
.subckt range vdd vss range_h range_l drain gate_l vmid rtap x ctap

* inverter
XMI1 range_l range_h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives switch gates only
XMI2 range_l range_h vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for a balanced threshold

* gates of mirror units B and C
XMG1 gate_l range_l drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate line near 0.85 V, so the lvt nfet carries it at ss cold; about 0.2 kOhm against 16 pF of unit B and C gates
XMG2 gate_l range_h drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular pfet, since an lvt one leaks into the diode line in range H at ff hot
XMG3 gate_l range_l vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds units B and C off in range H

* resistor switch at the vmid end
XMR1 rtap range_l vmid vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ w/l 200, about 350 Ohm in series with 26.7 kOhm at ss cold
XMR2 rtap range_h vmid vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ helps at fast corners only

* capacitor switch at x
XMC1 x range_l ctap vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ zero with 6 pF stays above 10 MHz across the x swing
XMC2 x range_h ctap vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ pfet half carries the top of the x swing, where the nfet is off at ss cold

* ctap held at vmid in range H
XMK1 ctap range_h vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only keeps the 6 pF charged to vmid
.ends range
