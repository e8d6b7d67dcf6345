v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bomvey.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -140 3 0 {name=p1 lab=vdd}
C {iopin.sym} 0 120 1 0 {name=p2 lab=vss}
C {ipin.sym} -120 -100 0 0 {name=p3 lab=y}
C {opin.sym} 120 -60 0 0 {name=p4 lab=x}
C {opin.sym} 120 -100 0 0 {name=p5 lab=z}
C {ipin.sym} -120 -20 0 0 {name=p6 lab=vrefy}
C {ipin.sym} -120 0 0 0 {name=p7 lab=vmid}
C {ipin.sym} -120 -60 0 0 {name=p8 lab=ibias}
C {ipin.sym} -120 40 0 0 {name=p9 lab=range_h}
C {ipin.sym} -120 60 0 0 {name=p10 lab=range_m}
C {ipin.sym} -120 80 0 0 {name=p11 lab=en}
