* bench surroundings shared by every deck
.include benches/ranges.spice
Vrefy refy_source 0 0.45
Rrefy refy_source vrefy 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 100
* 1 uA with 10 MOhm returned to vdd, as from a bias generator on the same supply;
* ibias receives about 0.1 uA more than 1 uA
Ibias vdd ibias 1u
Ribias vdd ibias 10meg

* logic pins through 1 kOhm; each deck drives the sources
Rrange_h range_h_source range_h 1k
Rrange_m range_m_source range_m 1k
Ren en_source en 1k
