* v(z) = sin(2 pi 100k t) + a3 sin(2 pi 300k t): THD = 20 log10(a3).
* Plot 1: a3 = 0.01 (-40 dBc); plot 2: a3 = 0.03 (-30.46 dBc).
V1 a 0 SIN(0 1 100k)
V3 z a SIN(0 0.01 300k)
R1 z 0 1k
.control
set num_threads=1
tran 0.05u 250u 0 0.05u
write thd_two_tones.raw v(z)
set appendwrite
alter @v3[sin] = [ 0 0.03 300k ]
tran 0.05u 250u 0 0.05u
write thd_two_tones.raw v(z)
.endc
.end
