from layout.devices import strips
from layout.spice import devices

device = devices("cells/range.spice", "range")

ROWS = [["switches_p", "decoder_p"], ["switches_n", "decoder_n"]]


def strip(names, columns, gates):
    return strips(device, names, (columns, gates))[0]


def fingers(name, outer, inner, gate):
    """Every finger of one instance in a strip, columns alternating from `outer`."""
    count = device[name].nf
    return strip(name, [(outer, inner)[k % 2] for k in range(count + 1)], [gate] * count)


def groups(net):
    vdd, vss, x, vmid, drain = net("vdd"), net("vss"), net("x"), net("vmid"), net("drain")
    en, range_h, range_m = net("en"), net("range_h"), net("range_m")
    en_b, range_h_b, range_m_b = net("en_b"), net("range_h_b"), net("range_m_b")
    on_a, on_m, on_m_b, on_l, on_l_b = net("on_a"), net("on_m"), net("on_m_b"), net("on_l"), net("on_l_b")
    rtap_m, ctap_m, rtap_l, ctap_l = net("rtap_m"), net("ctap_m"), net("rtap_l"), net("ctap_l")
    gate_b, gate_c = net("gate_b"), net("gate_c")

    # the clamps on x come first, next to the spine, so the x tracks stay short
    return {
        "switches_p": [
            fingers("XMKL2", ctap_l, x, on_l),
            fingers("XMKM2", ctap_m, x, on_m),
            fingers("XMCL2", vmid, ctap_l, on_l_b),
            fingers("XMCM2", vmid, ctap_m, on_m_b),
            fingers("XMRL2", vmid, rtap_l, on_l_b),
            fingers("XMRM2", vmid, rtap_m, on_m_b),
            strip("XMK1", [vdd, drain], [on_a]),
            fingers("XMG2", drain, gate_b, on_m_b),
            fingers("XMG3", vdd, gate_b, on_m),
            fingers("XMG5", drain, gate_c, on_l_b),
            fingers("XMG6", vdd, gate_c, on_l),
        ],
        "switches_n": [
            fingers("XMKL1", ctap_l, x, on_l_b),
            fingers("XMKM1", ctap_m, x, on_m_b),
            fingers("XMCL1", vmid, ctap_l, on_l),
            fingers("XMCM1", vmid, ctap_m, on_m),
            fingers("XMRL1", vmid, rtap_l, on_l),
            fingers("XMRM1", vmid, rtap_m, on_m),
            fingers("XMG1", drain, gate_b, on_m),
            fingers("XMG4", drain, gate_c, on_l),
        ],
        "decoder_p": [
            strip("XMD1", [vdd, en_b], [en]),
            strip("XMD3", [vdd, on_a], [en_b]),
            strip("XMD5", [vdd, range_h_b], [range_h]),
            strip("XMD7 XMD23", [vdd, range_m_b, vdd], [range_m, en]),
            strip("XMD9 XMD10", [vdd, on_m_b, vdd], [en, range_h_b]),
            strip("XMD13", [vdd, on_m], [on_m_b]),
            strip("XMD15 XMD16 XMD17", [vdd, on_l_b, vdd, on_l_b], [en, range_h_b, range_m_b]),
            strip("XMD21", [vdd, on_l], [on_l_b]),
        ],
        "decoder_n": [
            strip("XMD2", [vss, en_b], [en]),
            strip("XMD4", [vss, on_a], [en_b]),
            strip("XMD6", [vss, range_h_b], [range_h]),
            strip("XMD24 XMD8", [range_m_b, net("stack_pin"), vss], [en, range_m]),
            strip("XMD11 XMD12", [on_m_b, net("stack_m"), vss], [en, range_h_b]),
            strip("XMD14", [vss, on_m], [on_m_b]),
            strip("XMD18 XMD19 XMD20", [on_l_b, net("stack_l1"), net("stack_l2"), vss],
                  [en, range_h_b, range_m_b]),
            strip("XMD22", [vss, on_l], [on_l_b]),

            # pull-down on range_m
            strip("XMP1", [range_m, net("pull")], [net("nsink")]),
            strip("XMP2", [net("pull"), vss], [on_a]),
        ],
    }
