thd at z, range H, 100 kHz at 80 % of full scale, with the dc current at y that a row sets
.include cells/bomvey.spice

* inject comes from the row
.param range_high=1 peak=4u f0=100k settle=30u
.include benches/thd.spice
.end
