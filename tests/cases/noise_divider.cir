noise of a divider whose lower resistor is noiseless
V1 a 0 dc 0 ac 1
R1 a b 1k
R2 b 0 1k noisy=0
M1 b g 0 0 nmodel w=1u l=1u
Vg g 0 0
.model nmodel nmos level=1 vto=1
.control
set num_threads=1
set sqrnoise
noise v(b) V1 lin 1 100k 100k 1
setplot noise1
write noise_divider.raw all
.endc
.end
