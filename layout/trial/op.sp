layout trial operating point
Vdd vdd 0 {vdd}
Vbias bias 0 1.0
Vnbias nbias 0 0.6
Vina in_a 0 0.8
Vinb in_b 0 0.8
Vr1 vr1 0 0.9
Vr2 vr2 0 0.9
Vtop cap_top 0 0.9
X1 vdd 0 bias nbias in_a in_b out_a out_b vr1 vr2 cap_top layout_trial

.control
set num_threads=1
op
let out_a_v = v(out_a)
print out_a_v
.endc
.end
