* The loop of loop_negative.cir (case 1) with G1 cut to 0.5 uS: A0 = 0.5,
* so |T| never starts above 1.
G1 n1 0 s 0 0.5u
R1 n1 0 100k
C1 n1 0 1.5915494309189535e-09
G2 0 n2 n1 0 1m
R2 n2 0 11k
C2 n2 0 1.4468631190172304e-11
E3 n3 0 n2 0 1
Ro n3 x 1k
Vi x s 0 AC 1
Ii 0 x 0 AC 0
Rs s 0 10k
.control
set num_threads=1
ac dec 40 10 100meg
write loop_low_gain.raw v(x) i(vi)
set appendwrite
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 100meg
write loop_low_gain.raw v(x) i(vi)
.endc
.end
