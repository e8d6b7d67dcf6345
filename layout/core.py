import sys
from pathlib import Path

from layout import bias, follower, range as switches, xmirror, ycg
from layout.floorplan import Floorplan, Row

PORTS = ["vdd", "vddz", "vss", "y", "ysense", "x", "z", "zsense",
         "vrefy", "vmid", "ibias", "range_h", "rtap", "ctap"]

# block ports on core nets; every other net of a block stays inside it
WIRING = {
    "ycg": {"vdd": "vdd", "vss": "vss", "y": "y", "ysense": "ysense", "vrefy": "vrefy",
            "drain": "drain", "nsink": "nsink", "nsink_l": "nsink_l", "ncas": "ncas",
            "ncas_l": "ncas_l", "pb": "pb", "pcas": "pcas"},
    "xmirror": {"vdd": "vdd", "vss": "vss", "drain": "drain", "x": "x", "gate_l": "gate_l",
                "nsink": "nsink", "nsink_l": "nsink_l", "ncas": "ncas", "ncas_l": "ncas_l",
                "pcasx": "pcasx", "pcasx_l": "pcasx_l"},
    "follower": {"vdd": "vdd", "vddz": "vddz", "vss": "vss", "x": "x", "zsense": "zsense",
                 "z": "z", "nsink": "nsink", "pb": "pb", "ntail": "ntail", "ptail": "ptail"},
    "bias": {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "range_h": "range_h",
             "range_l": "range_l", "nsink": "nsink", "nsink_l": "nsink_l", "ncas": "ncas",
             "ncas_l": "ncas_l", "pb": "pb", "pcas": "pcas", "pcasx": "pcasx",
             "pcasx_l": "pcasx_l", "ntail": "ntail", "ptail": "ptail"},
    "range": {"vdd": "vdd", "vss": "vss", "range_h": "range_h", "range_l": "range_l",
              "drain": "drain", "gate_l": "gate_l", "vmid": "vmid", "rtap": "rtap",
              "x": "x", "ctap": "ctap"},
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
    sinks = interleave(y["sinks"], m["sinks"], [(group, 2 * unit + half) for unit in units
                                                for group, half in (("x", 0), ("y", 0), ("y", 1), ("x", 1))])
    sink_cascodes = interleave(y["sink_cascodes"], m["sink_cascodes"],
                               [(group, unit) for unit in units for group in ("x", "y")])

    # the follower sits at the left of two adjacent rows, next to the spine, so its
    # high-impedance gate nets stay short; the sink array spans the width below
    rows = [
        Row(m["mirror"] + m["cascodes"]),
        Row(f["output_n"] + f["load_n"] + f["pair_p"] + f["tail_p"] + f["reference_p"]
            + y["pair"] + y["tail"] + y["top_mirror"] + b["pfets"] + r["pfets"]),
        Row(f["output_p"] + f["load_p"] + f["pair_n"] + f["tail_n"] + f["reference_n"]
            + f["caps"] + f["resistors"]),
        Row(y["m1"] + y["folding"] + y["cap"] + sink_cascodes),
        Row(sinks),
        Row(b["nfets"] + r["nfets"]),
    ]
    return Floorplan("core", rows, PORTS)


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    floorplan().draw(output)
