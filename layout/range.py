from layout.devices import strips
from layout.spice import devices

device = devices("cells/range.spice", "range")

ROWS = [["pfets"], ["nfets"]]


def strip(name, columns, gates):
    return strips(device, name, (columns, gates))[0]


def groups(net):
    return {
        "pfets": [
            strip("XMI1", [net("vdd"), net("range_l")], [net("range_h")]),
            strip("XMG3", [net("vdd"), net("gate_l")], [net("range_l")]),
            strip("XMG2", [net("drain"), net("gate_l")], [net("range_h")]),
            strip("XMR2", [net("vmid"), net("rtap")] * 2, [net("range_h")] * 3),
            strip("XMC2", [net("ctap"), net("x")] * 3 + [net("ctap")], [net("range_h")] * 6),
        ],
        "nfets": [
            strip("XMI2", [net("vss"), net("range_l")], [net("range_h")]),
            strip("XMG1", [net("drain"), net("gate_l"), net("drain")], [net("range_l")] * 2),
            strip("XMK1", [net("ctap"), net("vmid")], [net("range_h")]),
            strip("XMR1", [net("vmid"), net("rtap")] * 2, [net("range_l")] * 3),
            strip("XMC1", [net("ctap"), net("x")] * 2, [net("range_l")] * 3),
        ],
    }
