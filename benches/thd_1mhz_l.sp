thd at z, range L, 1 MHz at 80 % of full scale
.include cells/bomvey.spice

.include benches/thd.spice
.param pick=2 peak={0.8*pick_full_scale} f0=1meg settle=3u inject=0
.end
