thd at z, range L, 100 kHz at 80 % of full scale, with the dc current at y that a row sets
.include cells/bomvey.spice

* inject comes from the row
.include benches/thd.spice
.param pick=2 peak={0.8*pick_full_scale} f0=100k settle=30u
.end
