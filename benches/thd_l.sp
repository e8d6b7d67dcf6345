thd at z, range L, 100 kHz at 80 % of full scale
.include cells/bomvey.spice

.param range_high=0 peak=16u f0=100k settle=30u inject=0
.include benches/thd.spice
.end
