import sys
from pathlib import Path

from layout import bias, follower, range as switches, xmirror, ycg
from layout.floorplan import Floorplan, Row

PORTS = ["vdd", "vddz", "vss", "y", "ysense", "x", "z", "zsense", "vrefy", "vmid", "ibias",
         "range_h", "range_m", "en", "rtap_m", "ctap_m", "rtap_l", "ctap_l"]

# block ports on core nets; every other net of a block stays inside it
WIRING = {
    "ycg": {"vdd": "vdd", "vss": "vss", "y": "y", "ysense": "ysense", "vrefy": "vrefy",
            "drain": "drain", "en_b": "en_b", "nsink": "nsink", "nsink_b": "nsink_b",
            "nsink_c": "nsink_c", "ncas": "ncas", "ncas_b": "ncas_b", "ncas_c": "ncas_c",
            "pb": "pb", "pcas": "pcas"},
    "xmirror": {"vdd": "vdd", "vss": "vss", "drain": "drain", "x": "x", "gate_b": "gate_b",
                "gate_c": "gate_c", "nsink": "nsink", "nsink_b": "nsink_b", "nsink_c": "nsink_c",
                "ncas": "ncas", "ncas_b": "ncas_b", "ncas_c": "ncas_c", "pcasx": "pcasx",
                "pcasx_b": "pcasx_b", "pcasx_c": "pcasx_c"},
    "follower": {"vdd": "vdd", "vddz": "vddz", "vss": "vss", "x": "x", "zsense": "zsense",
                 "z": "z", "on_a": "on_a", "en_b": "en_b", "nsink": "nsink", "pb": "pb",
                 "ntail": "ntail", "ptail": "ptail"},
    "bias": {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "on_a": "on_a", "en_b": "en_b",
             "on_m": "on_m", "on_m_b": "on_m_b", "on_l": "on_l", "on_l_b": "on_l_b",
             "nsink": "nsink", "nsink_b": "nsink_b", "nsink_c": "nsink_c", "ncas": "ncas",
             "ncas_b": "ncas_b", "ncas_c": "ncas_c", "pb": "pb", "pcas": "pcas", "pcasx": "pcasx",
             "pcasx_b": "pcasx_b", "pcasx_c": "pcasx_c", "ntail": "ntail", "ptail": "ptail"},
    "range": {"vdd": "vdd", "vss": "vss", "range_h": "range_h", "range_m": "range_m", "en": "en",
              "on_a": "on_a", "en_b": "en_b", "on_m": "on_m", "on_m_b": "on_m_b", "on_l": "on_l",
              "on_l_b": "on_l_b", "nsink": "nsink", "drain": "drain", "gate_b": "gate_b",
              "gate_c": "gate_c", "vmid": "vmid", "x": "x", "rtap_m": "rtap_m",
              "ctap_m": "ctap_m", "rtap_l": "rtap_l", "ctap_l": "ctap_l"},
}


def wired(name, module):
    ports = WIRING[name]
    return module.groups(lambda net: ports.get(net, f"{name}_{net}"))


def interleave(first, second, order):
    """Items of two sink groups in one row, by (group, index) pairs."""
    pick = {"y": first, "x": second}
    return [pick[group][index] for group, index in order]


def floorplan():
    y = wired("ycg", ycg)
    m = wired("xmirror", xmirror)
    f = wired("follower", follower)
    b = wired("bias", bias)
    r = wired("range", switches)

    # the y and x sink units of each range in common centroid, x1 y1 y2 x2, so ib_y and
    # ib_x share the gradients; units b a c, with unit a at the centre of the row
    units = (1, 0, 2)
    sinks = interleave(y["sinks"], m["sinks"], [(group, index) for unit in units
                                                for group, index in (("x", 2 * unit), ("y", unit),
                                                                     ("x", 2 * unit + 1))])
    sink_cascodes = interleave(y["sink_cascodes"], m["sink_cascodes"],
                               [(group, unit) for unit in units for group in ("x", "y")])

    # the follower sits at the left of two adjacent rows, next to the spine, so its
    # high-impedance gate nets stay short; the sink array spans the width below
    rows = [
        Row(m["mirror"] + m["cascodes"]),
        Row(f["output_n"] + f["hold_n"] + f["load_n"] + f["pair_p"] + f["tail_p"] + f["reference_p"]
            + y["pair"] + y["tail"] + y["top_mirror"]),
        Row(f["output_p"] + f["hold_p"] + f["load_p"] + f["pair_n"] + f["tail_n"] + f["reference_n"]
            + f["caps"] + f["resistors"]),
        Row(y["m1"] + y["hold"] + y["folding"] + y["cap"] + sink_cascodes),
        Row(sinks),
        Row(r["switches_n"] + r["decoder_n"] + b["nfets"]),
        Row(r["switches_p"] + r["decoder_p"] + b["pfets"]),
        # the long devices of the bias lines, in a row of their own at the bottom, so that
        # no row is much wider than the rest
        Row(b["lines_n"]),
    ]
    return Floorplan("core", rows, PORTS)


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    floorplan().draw(output)
