# Layout

The layout of the conveyor is drawn by Python scripts with `klayout.db` from the SKY130 layers alone. No PCell, generator library or router is used. Every device sits in a row, every net leaves its device on a fixed met3 drop, and drops meet in a met2 channel under each row. A met3 spine at the left joins the channels. Wires are straight and cross only on different layers, so a new arrangement rarely needs a DRC iteration.

The scripts run with the Python that carries `klayout.db` (`$PYTHON_EXE`, `/opt/eda/bin/python3` here) from the project root, for example `$PYTHON_EXE -m layout.core build/gds/core.gds`. GDS files go under `build/gds/` and are never committed.

## Items

| Class | Arguments | Draws |
|---|---|---|
| `Strip` | `kind, w, l, columns, gates, body=None` | One diffusion strip of one kind (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt`) with fingers of width `w` and length `l`. `gates[k]` lies between `columns[k]` and `columns[k + 1]`. A body tap is placed at each end on `body` (`vss` for nfets, `vdd` for pfets). |
| `Resistor` | `w, l, a, b, segments=1` | A horizontal `res_high_po` from `a` to `b` in `segments` straight pieces joined by met1. The marker lengths add up to `l` exactly. The body is the substrate. |
| `Mim` | `w, l, top, bottom` | A `cap_mim_m3_1` with its met3 bottom plate on `bottom` and its met4 top plate on `top`. |
| `ResistorRow` | `w, l, segments, ends, body="vss"` | Equal upright `res_high_po` segments side by side, `segments[k]` giving the nets of the bottom and top heads of the k-th from the left, with a p tap on `body` at each end of the row. The nets in `ends` drop to the channel. |
| `Unit` | `strips, gap=1.0` | Strips of one device side by side, placed by a row as one item (a sink unit split to keep every diffusion within 15 um of a tap). |
| `Row` | `items, gap=1.0` | Items placed left to right with their bottom edges aligned. A row of pfet strips gets one n-well over all of them, and pfet strips may not share a row with anything else. |
| `Floorplan` | `name, rows, ports, row_gap=2.0` | Rows from the top down, the channel under each row, the spine and the port labels. `draw(path)` writes one flat top cell. |

Sizes are in um and must lie on the 5 nm grid. `layout.spice.devices(path, subckt=None)` reads a hand-written subcircuit and returns its kit devices by instance name, each with `model`, `kind`, `nets`, `w`, `l`, `nf` and `m`. `finger()` gives the keyword arguments of a strip for one finger, so a strip is written as

```python
device = devices("cells/core.spice", "core")
mirror = Strip(**device["XM6"].finger(), columns=["vdd", "drain", "vdd"], gates=["pb", "pb"])
```

The nets are always written in the script and never copied from the netlist, so LVS compares two views made apart.

A block script builds its transistors with `strips(device, names, *layouts, dummies=0)`, which takes the fingers of the named instances from the SPICE lines, gives one strip for each `(columns, gates)` layout, and stops with an error if the instances differ in kind, finger width or length, or if the layouts do not hold every finger of the netlist plus the stated dummies. A size slip in the cells then either reaches the GDS or stops the build, and is never drawn silently at the old size.

## Strip

Each column of a strip is contacted over the whole finger width (licon, li, mcon and a met1 column). Above the diffusion lies the strap zone, with one met2 strap for each column net. Each column's met1 runs up to its own strap and lands with via1. Below the diffusion each finger has its own poly head with licon, li and mcon, and a met1 stub runs down to the gate strap of its net in the gate zone. Each net of the strip has one met3 drop at its own x, with via2 on every strap of that net, and the drop runs down to the net's track in the channel. A strip with more nets than drop positions is widened to the right.

Dummies must have gate, source and drain on one net, because LVS drops only such devices. A dummy at the end of a strip is therefore tied to the rail only when the device next to it has its outer column on the rail (`columns=["vdd", "vdd", "tail", "vdd", "vdd"], gates=["vdd", "bias", "bias", "vdd"]`). Where the outer column of a matched strip is a signal net, as in the input pairs and loads of the Y amplifier and the follower, the dummies are one-finger strips of their own on the rail, made by `dummy(device, name, rail)`, so no dummy loads a signal net.

## Resistor and MIM

A resistor head is a 0.19 x 2.0 um licon slot in poly that extends 0.08 um beyond it, with li and met1 over the slot. The poly resistor marker (66/13) spans exactly the body between the slots, which is the length that Magic extracts. The rpm, npc and psdm layers cover the whole chain. Each end rises on met1 to its strap like a column.

A `ResistorRow` stands its segments upright on a 2 um pitch, with the same heads turned by 90 degrees. The heads of one net at one end of the row rise on met1 to a met2 strap of their own, and the straps at each end are packed onto as few tracks as their spans allow. A net strapped at both ends, such as the body under the dummies, is joined by a met3 column at the left, and the nets in `ends` continue on that column into the channel. A segment with both heads on the body is a dummy, which LVS drops. `resistor_row(device, names, segments, ends)` takes the size from the named instances and stops with an error if they differ in size or if the row does not hold one segment for each of them besides the dummies.

The MIM top plate is met4 through a via3 array on a 1 um pitch. It leaves to the right on met4 and comes down through via3 onto a met3 drop 2 um from the bottom plate. The bottom plate continues down as its own met3 drop.

## Rules and pitches

| Feature | Value | Rule that sets it |
|---|---|---|
| Contacted column between gates | 0.6 um | licon to gate 0.055 um, with margin |
| licon pitch in a column | 0.36 um | mcon spacing 0.19 um (ct.2, mcon.2); the licons follow the mcons |
| Column and gate stub met1 | 0.32 um wide | via1 needs 0.085 um of met1 on two sides (via.5a) |
| Poly head | 0.4 x 0.4 um (at least `l` wide), 0.35 um below the diffusion | licon in poly and npc enclosure, npc to gate |
| Diffusion to tap | 0.5 um, implants meet halfway | nsdm and psdm enclosure 0.125 um |
| n-well beyond taps and diffusion | 0.3 um | nwell enclosure 0.18 um |
| lvtn beyond the diffusion | 0.25 um | gate enclosure 0.18 um |
| met2 straps and tracks | 0.4 um wide, 0.8 um pitch | via2 enclosure and met2 spacing, generous |
| met3 drops and spine | 0.4 um wide, 0.8 um pitch | met3 spacing 0.3 um |
| MIM top drop to capm | 2.2 um | Magic's capm.11, met3 1.34 um from an unrelated MIM |

## Blocks and the core

Each block of the core has a script of its own (`layout/ycg.py`, `xmirror.py`, `follower.py`, `bias.py` and `range.py`). `groups(net)` returns the block's items as named groups, with every net written in the subcircuit's node names and passed through `net()`, and `ROWS` arranges the groups for the block drawn alone. A block is checked alone against its subcircuit with

```
$PYTHON_EXE -m layout.block follower build/gds/blocks/follower.gds
signoff run layout/blocks/block.toml -D cell=follower --only drc,lvs,pex
```

`make blocks`, which `make check` runs, draws all five blocks alone and runs DRC and LVS of each in this way (`--only drc,lvs`).

`layout/core.py` maps each block's ports to the core nets by hand, names every other net after its block (`follower_gate_n`), and arranges the groups in eight rows:

| Row | Contents | Matching |
|---|---|---|
| 1 | the 24 fingers of M6 and M7 with a dummy at each end, then their six cascodes | palindrome of single-finger strips, unit A at the centre, M6 and M7 alternating, units B and C on their own gate lines (`gate_b`, `gate_c`); cascodes in unit order c b a a b c, units B and C on `pcasx_b` and `pcasx_c` |
| 2 | follower M16 with its replica and the `gate_n` pull-up XMQN, n-pair load and p pair, p tail and reference; Y amplifier pair, tail and top mirror; bias pfets (line sources and diodes, power-down pull-ups, unit B and unit C line switches) | each pair interdigitated in one strip with rail dummies of their own, each replica beside its output device |
| 3 | follower M17 with its replica and the `gate_p` pull-down XMQP, p-pair load and n pair, n tail and reference; the two 0.8 pF Miller MIMs; the gain and nulling resistors | as row 2 |
| 4 | M1 and the `g1` pull-down XMQ1, the folding sinks, the 3.2 pF compensation MIM, the sink cascodes | folding sinks in ABBA order; cascodes X_b Y_b X_a Y_a X_c Y_c, units B and C on `ncas_b` and `ncas_c` |
| 5 | the Y and X sink units, two halves each | X_b1 Y_b1 Y_b2 X_b2, X_a1 Y_a1 Y_a2 X_a2, X_c1 Y_c1 Y_c2 X_c2, so the Y and X units of each range share a centroid and unit A sits at the centre; each Y unit is one `Unit` |
| 6 | range nfets (section L and M switches and clamps, gate switches of units B and C, the decoder and the `range_m` pull-down), then bias nfets (power-down pull-downs, unit B and unit C line switches) | none; the switches on `x` lie next to the spine |
| 7 | range pfets (section L and M switches, the diode-line pull-up XMK1, gate switches of units B and C, the decoder), then bias pfets (line diodes and copies, power-down pull-ups, unit B and unit C line switches) | as row 6 |
| 8 | the long bias-line nfets (the input diode XMB0, its copies XMB1, XMB2, XMB3, XMB5 and XMB22 in two halves each, and the diodes XMB8, XMB9 and XMB23) | none |

The series stacks and parallel pfets of the decoder's NAND gates share one diffusion strip per gate. The switch strips of `range.py` and the cascodes of `xmirror.py` take their column pattern from the instance's finger count, so a resized switch is drawn with its new count.

## Network

`layout/network.py` draws the gain network as a leaf of its own, in two rows. The first holds the always-on and section-M resistors in one `ResistorRow`, interleaved segment by segment (A M A M and so on) between two dummies, then section L in a row of its own with its dummies, then the always-on MIM. The second row holds the MIMs of sections M and L. Each resistor is a chain of the segments that cells/network.spice lists as XRA1 to XRA8, XRM1 to XRM8 and XRL1 to XRL4, with its joints written in the script. Every other segment is turned over, so the joints fall alternately at the bottom and the top of the row. Every top plate faces x or its section tap and every bottom plate is on vss.

`make gds` writes `build/gds/core.gds` and `build/gds/network.gds`. `make datasheet` also writes `doc/core_layout.png` and `doc/network_layout.png` with `layout/plot.py`.

## Sign-off

`signoff run signoff/core.toml` checks the drawn core with Magic DRC, the kit's KLayout deck and netgen LVS, extracts it, runs its buffer row at every corner and plants `tests/faults/cascode_strap_on_neighbour.patch`, the source strap of the unit A M7 cascode drawn on the net of the M6 cascode beside it, which LVS must catch. The core draws every item of the scheme under this run, except a `Resistor` of more than one segment. `signoff run signoff/network.toml` checks the network the same way with its resistance row at tt and plants `tests/faults/network_segment_strapped.patch`, a joint of the always-on resistor typed as its neighbour, which straps one segment across and which LVS must catch.
