* pair surroundings: the shared fixture feeds the references, the range pins, en and the i bias
.include benches/fixture.spice

* q bias, as the fixture's
Ibias_q vdd ibias_q 1u
Ribias_q vdd ibias_q 10meg
