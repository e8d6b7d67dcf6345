thd at z, range L, 100 kHz at 80 % of full scale, with the dc current at y that a row sets
.include cells/bomvey.spice

* inject comes from the row
.param range_high=0 peak=16u f0=100k settle=30u
.include benches/thd.spice
.end
