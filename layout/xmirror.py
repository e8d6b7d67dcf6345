from layout.devices import Strip, strips
from layout.spice import devices

device = devices("cells/xmirror.spice", "xmirror")

ROWS = [["mirror"], ["cascodes"], ["sinks"], ["sink_cascodes"]]


def strip(name, columns, gates):
    return strips(device, name, (columns, gates))[0]


def alternate(outer, inner, count):
    return [(outer, inner)[k % 2] for k in range(count + 1)]


def fingers(name, outer, inner, gate):
    count = device[name].nf
    return strip(name, alternate(outer, inner, count), [gate] * count)


def halves(name, outer, inner, gate):
    first = device[name].nf // 2
    second = device[name].nf - first
    return strips(device, name, (alternate(outer, inner, first), [gate] * first),
                  (alternate(outer, inner, second)[::-1], [gate] * second))


def groups(net):
    vdd = net("vdd")
    units = {
        "a": (net("top6_a"), net("top_a"), net("drain")),
        "b": (net("top6_b"), net("top_b"), net("gate_b")),
        "c": (net("top6_c"), net("top_c"), net("gate_c")),
    }

    # common centroid, unit A in the middle
    # the right half is mirrored finger by finger, so source and drain sides also balance
    dummy = Strip(**device["XM6a1"].finger(), columns=[vdd, vdd], gates=[vdd])
    left = []
    for unit in "cba":
        top6, top7, gate = units[unit]
        for k in (1, 2):
            left.append(strip(f"XM6{unit}{k}", [vdd, top6], [gate]))
            left.append(strip(f"XM7{unit}{k}", [vdd, top7], [gate]))
    right = []
    for unit in "abc":
        top6, top7, gate = units[unit]
        for k in (3, 4):
            right.append(strip(f"XM7{unit}{k}", [top7, vdd], [gate]))
            right.append(strip(f"XM6{unit}{k}", [top6, vdd], [gate]))

    return {
        "mirror": [dummy] + left + right + [dummy],
        # units c b a a b c, M6 and M7 alternating
        "cascodes": [
            fingers("XM6Cc", net("top6_c"), net("drain"), net("pcasx_c")),
            fingers("XM7Cb", net("top_b"), net("x"), net("pcasx_b")),
            fingers("XM6Ca", net("top6_a"), net("drain"), net("pcasx")),
            fingers("XM7Ca", net("top_a"), net("x"), net("pcasx")),
            fingers("XM6Cb", net("top6_b"), net("drain"), net("pcasx_b")),
            fingers("XM7Cc", net("top_c"), net("x"), net("pcasx_c")),
        ],
        # each sink unit is drawn as two mirrored strips, because six l=8 fingers in one strip
        # put the middle of the diffusion more than 15 um from the end taps (LU.2)
        "sinks": [
            *halves("XMX1", net("vss"), net("sink_a"), net("nsink")),
            *halves("XMX2", net("vss"), net("sink_b"), net("nsink_b")),
            *halves("XMX3", net("vss"), net("sink_c"), net("nsink_c")),
        ],
        "sink_cascodes": [
            strip("XMXC1", [net("sink_a"), net("x"), net("sink_a")], [net("ncas")] * 2),
            strip("XMXC2", [net("sink_b"), net("x"), net("sink_b")], [net("ncas_b")] * 2),
            strip("XMXC3", [net("sink_c"), net("x"), net("sink_c")], [net("ncas_c")] * 2),
        ],
    }
