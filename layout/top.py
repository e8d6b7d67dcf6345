import sys
from pathlib import Path

import klayout.db as db

from layout.macro import EDGE, PITCH, Macro
from layout.spice import ports

GAP = 2000

# shared pins leave on the left edge, over the core; a channel's own pins on the right, past the network
SHARED = ["vdd", "vss", "vrefy", "vmid", "range_h", "range_m", "en"]
OWN = ["x", "ibias", "z", "y"]
NETWORK = ["x", "vss", "vmid", "rtap_m", "rtap_l", "ctap_m", "ctap_l"]

# x keeps clear of its neighbours, since every fF there moves the channel pole; each own pin
# leaves its spine line where the line already runs, because a line drawn longer would run
# beside x
NETWORK_PITCH = 3200

# the sense lines of y and z meet their pins at the edge, and the output stage's supply meets vdd
# in the core's spine
SENSE = {"y": "ysense", "z": "zsense"}
SUPPLY = ("vdd", "vddz")

DIRECTION = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "y": ("INPUT", "SIGNAL"),
             "x": ("INOUT", "SIGNAL"), "z": ("OUTPUT", "SIGNAL"), "ibias": ("INPUT", "SIGNAL"),
             "vrefy": ("INPUT", "SIGNAL"), "vmid": ("INPUT", "SIGNAL"), "range_h": ("INPUT", "SIGNAL"),
             "range_m": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL")}


def build(core_gds, network_gds):
    macro = Macro("bomvey")
    core = macro.load(core_gds, "core")
    network = macro.load(network_gds, "network")

    # core turned over, so its spine faces the network
    core_trans = db.Trans(db.Trans.M90)
    core_box = core_trans * core.bbox()
    network_box = network.bbox()
    network_trans = db.Trans(core_box.right + GAP - network_box.left, core_box.bottom - network_box.bottom)
    macro.place(core, core_trans, "core")
    macro.place(network, network_trans, "network")
    network_box = network_trans * network_box

    def core_line(net):
        return macro.spine("core", net)

    # network nets in a column of joins below the network's own port labels
    start = max(macro.spine("network", net).top for net in NETWORK) - 1000
    y = start
    for net in NETWORK:
        ours, theirs = core_line(net), macro.spine("network", net)
        y = macro.free([ours, theirs], y)
        macro.join(ours, theirs, y)
        y -= NETWORK_PITCH

    line, sense = core_line(SUPPLY[0]), core_line(SUPPLY[1])
    macro.join(line, sense, macro.free([line, sense], sense.top - 1050))

    # own pins above the network, each sense line joined to its pin beside the edge
    right = network_box.right + EDGE
    for index, net in enumerate(OWN):
        line = core_line(net)
        y = macro.free([line], max(line.top - 1050, network_box.top + 4000))
        macro.land(line, y)
        macro.horizontal(line.x, right, y, edge=True)
        macro.pin(net, "met4", db.Box(right - EDGE, y - 200, right, y + 200), *DIRECTION[net])
        if net in SENSE:
            sense = core_line(SENSE[net])
            sense_y = macro.free([sense], sense.top - 1050)
            riser = right - EDGE - 1000 * (index + 1)
            macro.land(sense, sense_y)
            macro.horizontal(sense.x, riser, sense_y)
            macro.riser(riser, y, sense_y)

    # shared pins in a band above the core
    left = core_box.left - EDGE
    for index, net in enumerate(SHARED):
        line = core_line(net)
        y = core_box.top + 1500 + PITCH * index
        macro.land(line, y)
        macro.horizontal(line.x, left, y, edge=True)
        macro.pin(net, "met4", db.Box(left, y - 200, left + EDGE, y + 200), *DIRECTION[net])

    bbox = macro.finish()
    clear = {"met4": [db.Box(0, 0, EDGE, bbox.height()),
                      db.Box(bbox.width() - EDGE, 0, bbox.width(), bbox.height())]}
    return macro, clear


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bomvey.gds")
    lef = Path(sys.argv[2] if len(sys.argv) > 2 else "build/lef/bomvey.lef")
    gds.parent.mkdir(parents=True, exist_ok=True)
    macro, clear = build("build/gds/core.gds", "build/gds/network.gds")
    macro.write(gds, lef, clear, ports("cells/bomvey.spice", "bomvey"))
