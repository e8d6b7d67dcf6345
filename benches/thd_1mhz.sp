thd at z, range H, 1 MHz at 80 % of full scale
.include cells/bomvey.spice

.param range_high=1 peak=4u f0=1meg settle=3u inject=0
.include benches/thd.spice
.end
