thd at z, range M, 1 MHz at 80 % of full scale
.include cells/bomvey.spice

.include benches/thd.spice
.param pick=1 peak={0.8*pick_full_scale} f0=1meg settle=3u inject=0
.end
