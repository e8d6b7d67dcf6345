* Buffer-like chain: x is itself filtered (pole 100 kHz), the stage x -> z
* has one pole at 1 MHz (plot 1), then 0.5 MHz with C2 doubled (plot 2).
* v(z)/v(x) = 1/(1 + j f/f2); v(z) alone would read about 100 kHz.
V1 a 0 AC 1
R1 a x 1k
C1 x 0 1.5915494309189535e-09
E1 y 0 x 0 1
R2 y z 1k
C2 z 0 1.5915494309189535e-10
.control
set num_threads=1
ac dec 40 1k 100meg
write bandwidth_two_plots.raw v(x) v(z)
set appendwrite
alter c2 = 3.183098861837907e-10
ac dec 40 1k 100meg
write bandwidth_two_plots.raw v(x) v(z)
.endc
.end
