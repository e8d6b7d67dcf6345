from layout.devices import Mim, Resistor, dummy, strips
from layout.spice import devices

device = devices("cells/follower.spice", "follower")

ROWS = [
    ["reference_p", "tail_p", "pair_p", "load_n", "hold_n", "output_n"],
    ["reference_n", "tail_n", "pair_n", "load_p", "hold_p", "output_p", "caps"],
    ["resistors"],
]


def resistor(name, a, b):
    return Resistor(w=device[name].w, l=device[name].l, a=a, b=b)


def mim(name, top, bottom):
    return Mim(w=device[name].w, l=device[name].l, top=top, bottom=bottom)


def groups(net):
    vdd, vddz, vss = net("vdd"), net("vddz"), net("vss")
    x, zsense, z = net("x"), net("zsense"), net("z")
    gate_n, mirror_n, tail_n, ref_n = net("gate_n"), net("mirror_n"), net("tail_n"), net("ref_n")
    gate_p, mirror_p, tail_p, ref_p = net("gate_p"), net("mirror_p"), net("tail_p"), net("ref_p")
    comp_n, comp_p = net("comp_n"), net("comp_p")

    # the end dummies of the pairs and loads stand apart on the rail, because a dummy in the
    # strip would share a column with gate_n or gate_p and load it

    # three fingers each cannot share one centroid, so the n pair is ABBAAB
    pair_n = [
        dummy(device, "XMN1", vss),
        *strips(device, "XMN1 XMN2", (
            [gate_n, tail_n, mirror_n, tail_n, gate_n, tail_n, mirror_n],
            [x, zsense, zsense, x, x, zsense],
        )),
        dummy(device, "XMN1", vss),
    ]

    # common centroid, ABBA six times
    pair_p = [
        dummy(device, "XMP1", vdd),
        *strips(device, "XMP1 XMP2", (
            [gate_p] + [tail_p, mirror_p, tail_p, gate_p] * 6,
            [x, zsense, zsense, x] * 6,
        )),
        dummy(device, "XMP1", vdd),
    ]

    # the replica ends the strip of M17 and gets a dummy on its far side
    output_p = strips(device, "XM17 XMPR", (
        [z, z] + [vss, z] * 2 + [vss, ref_p, ref_p],
        [z] + [gate_p] * 5 + [ref_p, ref_p],
    ), dummies=2)

    # M16 sources on vddz, so its replica on vdd cannot share its diffusion
    output_n = [
        *strips(device, "XM16", ([vddz, vddz, z, vddz, z, vddz, vddz], [vddz] + [gate_n] * 4 + [vddz]),
                dummies=2),
        *strips(device, "XMNR", ([vdd, vdd, ref_n, ref_n], [vdd, ref_n, ref_n]), dummies=2),
    ]

    # XMP3 is wider than XMP4, so its two fingers are strips of their own on either side of it
    diode_p = strips(device, "XMP3", ([mirror_p, vss], [mirror_p]), ([vss, mirror_p], [mirror_p]))

    return {
        "pair_n": pair_n,
        "pair_p": pair_p,
        "tail_n": strips(device, "XMNT", ([tail_n, vss, tail_n, vss], [net("ntail")] * 3)),
        "tail_p": strips(device, "XMPT", ([vdd, tail_p, vdd, tail_p, vdd], [net("ptail")] * 4)),
        "load_n": [dummy(device, "XMN3", vdd),
                   *strips(device, "XMN3 XMN4", ([mirror_n, vdd, gate_n, vdd, mirror_n], [mirror_n] * 4)),
                   dummy(device, "XMN3", vdd)],
        "load_p": [dummy(device, "XMP3", vss), diode_p[0],
                   *strips(device, "XMP4", ([vss, gate_p, vss], [mirror_p] * 2)),
                   diode_p[1], dummy(device, "XMP3", vss)],
        "output_n": output_n,
        "output_p": output_p,
        "hold_n": strips(device, "XMQN", ([vdd, gate_n], [net("on_a")])),
        "hold_p": strips(device, "XMQP", ([vss, gate_p], [net("en_b")])),
        "reference_n": strips(device, "XMNS", ([ref_n, vss], [net("nsink")])),
        "reference_p": strips(device, "XMPS", ([ref_p, vdd], [net("pb")])),
        "resistors": [
            resistor("XRN", gate_n, ref_n),
            resistor("XRP", gate_p, ref_p),
            resistor("XRZN", z, comp_n),
            resistor("XRZP", z, comp_p),
        ],
        "caps": [mim("XCCN", comp_n, gate_n), mim("XCCP", comp_p, gate_p)],
    }
