* bench surroundings shared by every deck
Vrefy refy_source 0 0.45
Rrefy refy_source vrefy 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 100
Ibias vdd ibias 1u
Ribias vdd ibias 10meg
