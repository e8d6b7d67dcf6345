admittance of the gain network at x in each range, switches closed by hand
.param range=1

Vx x 0 dc {vdd/2} ac 1
Vmid vmid 0 {vdd/2}

Xnetwork x vmid rtap ctap 0 network
* range H: rtap open, ctap clamped to vmid; range L: rtap to vmid, ctap to x
Rtap rtap vmid {1e12*range+1e-3*(1-range)}
Rctap_mid ctap vmid {1e-3*range+1e12*(1-range)}
Rctap_x ctap x {1e12*range+1e-3*(1-range)}

.control
set num_threads=1
save i(vx)
set appendwrite
ac dec 10 10k 100meg
write network_ac.raw i(vx)
alterparam range=0
reset
ac dec 10 10k 100meg
write network_ac.raw i(vx)
.endc
.end
