admittance of the gain network at x and at the section capacitors, ranges H, M and L
.param on_m=0 on_l=0

Vmid vmid 0 {vdd/2}
Vx x 0 dc {vdd/2} ac 1

Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network

* an on section has both taps at vmid, an off section has its resistor tap open and its
* capacitor tap moving with x, as its clamp holds it
Rrtap_m rtap_m vmid {on_m ? 1m : 1t}
Rrtap_l rtap_l vmid {on_l ? 1m : 1t}
Vctap_m ctap_m 0 dc {vdd/2} ac {1 - on_m}
Vctap_l ctap_l 0 dc {vdd/2} ac {1 - on_l}

* plots in order: range H, range M, range L
.control
set num_threads=1
save i(vx) i(vctap_m) i(vctap_l)
set appendwrite
ac dec 10 10k 100meg
write network_ac.raw i(vx) i(vctap_m) i(vctap_l)
alterparam on_m=1
reset
ac dec 10 10k 100meg
write network_ac.raw i(vx) i(vctap_m) i(vctap_l)
alterparam on_l=1
reset
ac dec 10 10k 100meg
write network_ac.raw i(vx) i(vctap_m) i(vctap_l)
.endc
.end
