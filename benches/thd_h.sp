thd at z, range H, 100 kHz at 80 % of full scale
.include cells/bomvey.spice

.include benches/thd.spice
.param pick=0 peak={0.8*pick_full_scale} f0=100k settle=30u inject=0
.end
