thd at z, range H, 100 kHz at 80 % of full scale
.include cells/bomvey.spice

.param range_high=1 peak=4u f0=100k settle=30u inject=0
.include benches/thd.spice
.end
