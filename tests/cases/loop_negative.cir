* Two-pole negative-feedback loop of ideal elements, broken at node x.
* T(s) = A0 / ((1 + s/p1) (1 + s/p2)), A0 = 100 * 11 * 10k/(10k + 1k) = 1000,
* p1 = 2 pi 1 kHz (R1 C1), p2 = 2 pi 1 MHz (R2 C2), then 2 pi 3 MHz (case 2).
* Plots: case 1 run 1 (AC on Vi), run 2 (AC on Ii), case 2 run 1, run 2.
G1 n1 0 s 0 1m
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
write loop_negative.raw v(x) i(vi)
set appendwrite
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 100meg
write loop_negative.raw v(x) i(vi)
alter c2 = 4.822877063390767e-12
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 40 10 100meg
write loop_negative.raw v(x) i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 100meg
write loop_negative.raw v(x) i(vi)
.endc
.end
