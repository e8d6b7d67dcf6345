* RC low-pass written as binary raw files, single and appended, and one ASCII file
* v(b)/v(a) = 1/(1 + R1/R2 + j 2 pi f R1 C1); i(vprobe) = v(b)/R2
V1 a 0 SIN(0 1 100k) AC 1
R1 a b 1k
C1 b 0 1n
Vprobe b c 0
R2 c 0 1meg
.control
set num_threads=1
tran 0.5u 20u
write tran_binary.raw v(a) v(b) i(vprobe)
ac dec 5 1k 10meg
write ac_binary.raw v(a) v(b) i(vprobe)
setplot tran1
set filetype=ascii
write tran_ascii.raw v(a) v(b) i(vprobe)
set filetype=binary
write append_binary.raw v(b) i(vprobe)
set appendwrite
setplot ac1
write append_binary.raw v(b) i(vprobe)
.endc
.end
