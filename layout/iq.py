import sys
from pathlib import Path

import klayout.db as db

from layout.macro import EDGE, PITCH, WIRE, Macro
from layout.spice import ports
from layout.top import DIRECTION, SHARED

GAP = 8000
CHANNELS = {"i": "_i", "q": "_q"}


def pins(macro, cell):
    """Pin boxes of a drawn macro by net, from its met4 pin shapes and labels."""
    boxes = [shape.bbox() for shape in cell.shapes(macro.layer("met4_pin")).each()]
    found = {}
    for shape in cell.shapes(macro.layer("met4_label")).each():
        if shape.is_text():
            point = db.Point(shape.text.x, shape.text.y)
            under = [box for box in boxes if box.contains(point)]
            if len(under) != 1:
                raise ValueError(f"{cell.name}: no single met4 pin under the label {shape.text_string}")
            found[shape.text_string] = under[0]
    return found


def build(bomvey_gds):
    macro = Macro("bomvey_iq")
    bomvey = macro.load(bomvey_gds, "bomvey")
    box = bomvey.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError("bomvey must have its lower left corner at the origin")
    width, height = box.width(), box.height()
    own = pins(macro, bomvey)

    # channel i turned over, so the two channels' shared pins face each other across the axis
    placements = {"i": db.Trans(db.Trans.M90, width, 0), "q": db.Trans(width + GAP, 0)}
    for trans in placements.values():
        macro.cell.insert(db.CellInstArray(bomvey.cell_index(), trans))

    # shared nets: a strap across the axis at each pin's height, and a riser up to the top edge
    top = height + EDGE
    for index, net in enumerate(SHARED):
        y = own[net].center().y
        macro.horizontal(width - EDGE, width + GAP + EDGE, y)
        riser = width + GAP // 2 - (len(SHARED) // 2) * PITCH + index * PITCH
        macro.box("via3", riser - 100, y - 100, riser + 100, y + 100)
        macro.box("met3", riser - WIRE // 2, y - 300, riser + WIRE // 2, top - EDGE)
        macro.pin(net, "met3", db.Box(riser - WIRE // 2, top - EDGE, riser + WIRE // 2, top), *DIRECTION[net])

    # each channel's own pins on its outer edge
    for channel, trans in placements.items():
        for net, pin_box in own.items():
            if net not in SHARED:
                macro.pin(net + CHANNELS[channel], "met4", trans * pin_box, *DIRECTION[net])

    bbox = macro.cell.bbox()
    clear = {"met4": [db.Box(0, 0, EDGE, bbox.top), db.Box(bbox.right - EDGE, 0, bbox.right, bbox.top)],
             "met3": [db.Box(0, bbox.top - EDGE, bbox.right, bbox.top)]}
    return macro, clear


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bomvey_iq.gds")
    lef = Path(sys.argv[2] if len(sys.argv) > 2 else "build/lef/bomvey_iq.lef")
    gds.parent.mkdir(parents=True, exist_ok=True)
    macro, clear = build("build/gds/bomvey.gds")
    macro.write(gds, lef, clear, ports("cells/bomvey_iq.spice", "bomvey_iq"))
