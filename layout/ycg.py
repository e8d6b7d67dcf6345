from layout.devices import Mim, Strip, Unit
from layout.spice import devices

device = devices("cells/ycg.spice", "ycg")

ROWS = [["top_mirror", "pair", "tail"], ["folding"], ["sinks"], ["m1", "sink_cascodes", "cap"]]


def strips(names, *layouts, dummies=0):
    """Strips for the instances named, given as (columns, gates); the
    instances must have equal fingers and the strips all their fingers."""
    names = names.split()
    fingers = [device[name].finger() for name in names]
    if any(finger != fingers[0] for finger in fingers):
        sizes = ", ".join(f"{name} {finger['kind']} {finger['w']:g}/{finger['l']:g}"
                          for name, finger in zip(names, fingers))
        raise ValueError(f"instances sharing a strip differ in their fingers: {sizes}")
    count = sum(device[name].nf for name in names)
    drawn = sum(len(gates) for _, gates in layouts) - dummies
    if drawn != count:
        raise ValueError(f"{' '.join(names)}: {count} fingers in the netlist, {drawn} drawn")
    return [Strip(**fingers[0], columns=columns, gates=gates) for columns, gates in layouts]


def groups(net):
    vdd, vss = net("vdd"), net("vss")
    fold_a, fold_b, tail = net("fold_a"), net("fold_b"), net("tail")
    top_a, top_b, mirror, g1 = net("top_a"), net("top_b"), net("mirror"), net("g1")

    # sink units
    # an l=8 strip keeps to three fingers, because LU.2 wants every n-diffusion
    # within 15 um of a p-tap and a strip has its taps only at the ends
    sinks = []
    for name, sink, gate in (("XMS1", "sink_a", "nsink"), ("XMS2", "sink_b", "nsink_l"),
                             ("XMS3", "sink_c", "nsink_l")):
        sink, gate = net(sink), net(gate)
        sinks.append(Unit(strips(name, ([vss, sink, vss, sink], [gate] * 3),
                                 ([sink, vss, sink, vss], [gate] * 3))))

    # folding sinks in ABBA order across two-finger strips
    folding = [([fold_a, vss, fold_b], [net("nsink")] * 2), ([fold_b, vss, fold_a], [net("nsink")] * 2)] * 3
    folding.append(folding[0])

    return {
        "m1": strips("XM1a XM1b XM1c XM1d", ([net("y"), net("drain")] * 2 + [net("y")], [g1] * 4)),
        # end dummies tied to fold_a, the net of the outer columns
        "pair": strips("XMY1 XMY2", ([fold_a, fold_a, tail, fold_b, tail, fold_a, fold_a],
                                     [fold_a, net("vrefy"), net("ysense"), net("ysense"), net("vrefy"), fold_a]),
                       dummies=2),
        "tail": strips("XMYT", ([vdd, tail] * 4 + [vdd], [net("pb")] * 8)),
        "top_mirror": [
            *strips("XMY9", ([mirror, top_a], [net("pcas")])),
            *strips("XMY7 XMY8", ([top_a, vdd, top_b], [mirror] * 2)),
            *strips("XMY10", ([top_b, g1], [net("pcas")])),
        ],
        "folding": [
            *strips("XMY5", ([mirror, fold_a], [net("ncas")])),
            *strips("XMY3 XMY4", *folding),
            *strips("XMY6", ([fold_b, g1], [net("ncas")])),
        ],
        "cap": [Mim(w=device["XCY"].w, l=device["XCY"].l, top=g1, bottom=vss)],
        "sinks": sinks,
        "sink_cascodes": [
            *strips("XMSC1", ([net("y"), net("sink_a")], [net("ncas")])),
            *strips("XMSC2", ([net("y"), net("sink_b")], [net("ncas_l")])),
            *strips("XMSC3", ([net("y"), net("sink_c")], [net("ncas_l")])),
        ],
    }
