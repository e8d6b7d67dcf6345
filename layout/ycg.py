from layout.devices import Mim, Unit, dummy, strips
from layout.spice import devices

device = devices("cells/ycg.spice", "ycg")

ROWS = [["top_mirror", "pair", "tail"], ["folding"], ["sinks"], ["m1", "hold", "sink_cascodes", "cap"]]


def groups(net):
    vdd, vss = net("vdd"), net("vss")
    fold_a, fold_b, tail = net("fold_a"), net("fold_b"), net("tail")
    top_a, top_b, mirror, g1 = net("top_a"), net("top_b"), net("mirror"), net("g1")

    # sink units, two mirrored halves each, one unit per item
    # an l=8 strip keeps to three fingers, because LU.2 wants every n-diffusion
    # within 15 um of a p-tap and a strip has its taps only at the ends
    sinks = []
    for name, sink, gate in (("XMS1", "sink_a", "nsink"), ("XMS2", "sink_b", "nsink_b"),
                             ("XMS3", "sink_c", "nsink_c")):
        sink, gate = net(sink), net(gate)
        sinks.append(Unit(strips(device, name, ([vss, sink, vss, sink], [gate] * 3),
                                 ([sink, vss, sink, vss], [gate] * 3))))

    # input pair in ABBA order, with shorted dummies of their own on the rail
    count = device["XMY1"].nf // 2
    pair_columns = [fold_a, tail, fold_b, tail] * count + [fold_a]
    pair_gates = [net("vrefy"), net("ysense"), net("ysense"), net("vrefy")] * count
    pair_dummy = dummy(device, "XMY1", vdd)

    # folding sinks in ABBA order across two-finger strips
    folding = [([fold_a, vss, fold_b], [net("nsink")] * 2), ([fold_b, vss, fold_a], [net("nsink")] * 2)] * 3
    folding.append(folding[0])

    return {
        "m1": strips(device, "XM1a XM1b XM1c XM1d", ([net("y"), net("drain")] * 2 + [net("y")], [g1] * 4)),
        "hold": strips(device, "XMQ1", ([vss, g1], [net("en_b")])),
        "pair": [pair_dummy, *strips(device, "XMY1 XMY2", (pair_columns, pair_gates)), pair_dummy],
        "tail": strips(device, "XMYT", ([vdd, tail] * 4 + [vdd], [net("pb")] * 8)),
        "top_mirror": [
            *strips(device, "XMY9", ([top_a, mirror, top_a], [net("pcas")] * 2)),
            *strips(device, "XMY7 XMY8", ([top_a, vdd, top_b, vdd, top_a], [mirror] * 4)),
            *strips(device, "XMY10", ([top_b, g1, top_b], [net("pcas")] * 2)),
        ],
        "folding": [
            *strips(device, "XMY5", ([mirror, fold_a], [net("ncas")])),
            *strips(device, "XMY3 XMY4", *folding),
            *strips(device, "XMY6", ([fold_b, g1], [net("ncas")])),
        ],
        "cap": [Mim(w=device["XCY"].w, l=device["XCY"].l, top=g1, bottom=vss)],
        "sinks": sinks,
        "sink_cascodes": [
            *strips(device, "XMSC1", ([net("sink_a"), net("y"), net("sink_a")], [net("ncas")] * 2)),
            *strips(device, "XMSC2", ([net("sink_b"), net("y"), net("sink_b")], [net("ncas_b")] * 2)),
            *strips(device, "XMSC3", ([net("sink_c"), net("y"), net("sink_c")], [net("ncas_c")] * 2)),
        ],
    }
