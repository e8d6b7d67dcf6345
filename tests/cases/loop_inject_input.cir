* The loop of loop_negative.cir (case 1) with the injection node x on the
* other end of the wire, the amplifier's input: Vi + at x, - at the driver d.
G1 n1 0 x 0 1m
R1 n1 0 100k
C1 n1 0 1.5915494309189535e-09
G2 0 n2 n1 0 1m
R2 n2 0 11k
C2 n2 0 1.4468631190172304e-11
E3 n3 0 n2 0 1
Ro n3 d 1k
Vi x d 0 AC 1
Ii 0 x 0 AC 0
Rs x 0 10k
.control
set num_threads=1
ac dec 40 10 100meg
write loop_inject_input.raw v(x) i(vi)
set appendwrite
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 100meg
write loop_inject_input.raw v(x) i(vi)
.endc
.end
