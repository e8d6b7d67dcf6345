import re
import sys
from pathlib import Path

from layout.devices import Mim, resistor_row
from layout.floorplan import Floorplan, Row
from layout.spice import devices

device = devices("cells/network.spice", "network")

PORTS = ["x", "vmid", "rtap_m", "ctap_m", "rtap_l", "ctap_l", "vss"]


def segments(prefix):
    """Instance names of one resistor's segments, XRA1, XRA2 and so on, in order."""
    names = [name for name in device if re.fullmatch(prefix + r"[0-9]+", name)]
    return sorted(names, key=lambda name: int(name[len(prefix):]))


def chain(prefix, joints):
    """(bottom, top) nets of one resistor's segments in series through `joints`, its ends and
    the nets between segments. Every other segment is turned over, so the joints alternate
    between the bottom and the top of the row."""
    count = len(segments(prefix))
    if len(joints) != count + 1:
        raise ValueError(f"{prefix}: {count} segments in the netlist, {len(joints) - 1} drawn")
    pairs = zip(joints, joints[1:])
    return [pair if k % 2 == 0 else pair[::-1] for k, pair in enumerate(pairs)]


def floorplan():
    x, vmid, vss = "x", "vmid", "vss"
    rtap_m, ctap_m, rtap_l, ctap_l = "rtap_m", "ctap_m", "rtap_l", "ctap_l"
    dummy = (vss, vss)

    always_on = chain("XRA", [x, "a1", "a2", "a3", "a4", "a5", "a6", "a7", vmid])
    section_m = chain("XRM", [x, "m1", "m2", "m3", "m4", "m5", "m6", "m7", rtap_m])
    section_l = chain("XRL", [x, "l1", "l2", "l3", rtap_l])

    # the always-on part and section M alternate segment by segment, so range M is set by
    # their mismatch alone
    interleaved = [segment for pair in zip(always_on, section_m) for segment in pair]
    interleaved_row = resistor_row(device, " ".join(segments("XRA") + segments("XRM")),
                                   [dummy] + interleaved + [dummy], [x, vmid, rtap_m])
    section_l_row = resistor_row(device, " ".join(segments("XRL")),
                                 [dummy] + section_l + [dummy], [x, rtap_l])

    def mim(name, top, bottom):
        return Mim(w=device[name].w, l=device[name].l, top=top, bottom=bottom)

    # the section capacitors face x with their top plates, so the substrate capacitance
    # of each bottom plate sits on its tap
    rows = [
        Row([interleaved_row, section_l_row, mim("XCA", x, vss)]),
        Row([mim("XCM", x, ctap_m), mim("XCL", x, ctap_l)]),
    ]
    return Floorplan("network", rows, PORTS)


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/network.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    floorplan().draw(output)
