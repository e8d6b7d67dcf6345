import klayout.db as db

from layout.devices import LAYERS

LEF_LAYERS = {"met3": "met3", "met4": "met4"}
OBSTRUCTED = ["li1", "met1", "met2", "met3", "met4"]

WIRE = 400          # met3 and met4 wires, nm
PITCH = 800         # wire pitch
EDGE = 2000         # pin strip along a macro edge, clear of everything but pins
VIA_CLEAR = 400     # a new via3 keeps this far from a via2 on the same line


class Spine:
    """One vertical met3 line of a leaf's spine, in the macro's frame."""

    def __init__(self, net, x, bottom, top, vias):
        self.net = net
        self.x = x
        self.bottom = bottom
        self.top = top
        self.vias = vias


class Macro:
    """A cell that places drawn cells and joins their spines on straight wires."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.spines = {}
        self.pins = []
        self.used = []

    def layer(self, key):
        return self.layout.layer(*LAYERS[key])

    def load(self, path, name):
        """Reads a GDS whose top cell is `name` and returns that cell."""
        self.layout.read(str(path))
        cell = self.layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} has no cell {name}")
        return cell

    def place(self, cell, trans, prefix):
        """Places `cell` and reads its spine under `prefix`: for each port label on met2, the
        vertical met3 line under it and the via2 cuts on that line."""
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        met3 = [trans * box for box in boxes(cell, self.layer("met3"))]
        vias = [trans * box for box in boxes(cell, self.layer("via2"))]
        for shape in cell.shapes(self.layer("met2_label")).each():
            if not shape.is_text():
                continue
            point = trans * db.Point(shape.text.x, shape.text.y)
            lines = [box for box in met3 if box.contains(point) and box.height() > box.width()]
            if len(lines) != 1:
                raise ValueError(f"{cell.name}: no single spine line under {shape.text_string}")
            line = lines[0]
            on_line = [box.center().y for box in vias if line.contains(box.center())]
            self.spines[(prefix, shape.text_string)] = Spine(
                shape.text_string, line.center().x, line.bottom, line.top, on_line)
        return cell

    def spine(self, prefix, net):
        return self.spines[(prefix, net)]

    def box(self, key, x1, y1, x2, y2):
        self.cell.shapes(self.layer(key)).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def free(self, lines, y):
        """The nearest y at or above `y`, in 100 nm steps, where a via3 on each of `lines` keeps
        clear of that line's via2s."""
        for step in range(40):
            candidate = y + step * 100
            if all(abs(candidate - via) >= VIA_CLEAR for line in lines for via in line.vias):
                return candidate
        raise ValueError(f"no room for a via3 on {' '.join(line.net for line in lines)} near {y} nm")

    def land(self, spine, y):
        """Extends a spine line to reach `y` and puts a via3 with its met4 pad there."""
        bottom, top = min(spine.bottom, y - 300), max(spine.top, y + 300)
        self.box("met3", spine.x - WIRE // 2, bottom, spine.x + WIRE // 2, top)
        spine.bottom, spine.top = bottom, top
        self.box("via3", spine.x - 100, y - 100, spine.x + 100, y + 100)
        self.box("met4", spine.x - WIRE // 2, y - WIRE // 2, spine.x + WIRE // 2, y + WIRE // 2)

    def horizontal(self, x1, x2, y, edge=False):
        """A met4 wire from the via at x1 to the via at x2, or to exactly x2 when x2 is an edge;
        every two wires keep one pitch apart where they overlap."""
        reach = 0 if edge else WIRE // 2
        if x1 < x2:
            left, right = x1 - WIRE // 2, x2 + reach
        else:
            left, right = x2 - reach, x1 + WIRE // 2
        for other_left, other_right, other_y in self.used:
            if left < other_right + WIRE and other_left < right + WIRE and abs(y - other_y) < PITCH:
                raise ValueError(f"met4 wires at {y} nm and {other_y} nm are too close")
        self.used.append((left, right, y))
        self.box("met4", left, y - WIRE // 2, right, y + WIRE // 2)

    def riser(self, x, y1, y2):
        """A met3 line from the met4 wire at y1 to the one at y2, with a via3 at each end."""
        self.box("met3", x - WIRE // 2, min(y1, y2) - 300, x + WIRE // 2, max(y1, y2) + 300)
        for y in (y1, y2):
            self.box("via3", x - 100, y - 100, x + 100, y + 100)

    def join(self, first, second, y):
        """Joins two spine lines on a met4 wire at `y`."""
        self.land(first, y)
        self.land(second, y)
        self.horizontal(first.x, second.x, y)

    def pin(self, net, layer, box, direction, use="SIGNAL"):
        """A pin on `layer` over `box`, labelled at its centre."""
        self.box(layer, box.left, box.bottom, box.right, box.top)
        self.box(f"{layer}_pin", box.left, box.bottom, box.right, box.top)
        centre = box.center()
        self.cell.shapes(self.layer(f"{layer}_label")).insert(db.Text(net, db.Trans(centre.x, centre.y)))
        self.pins.append((net, layer, box, direction, use))

    def finish(self):
        """Moves the cell so its lower left corner is at the origin."""
        bbox = self.cell.bbox()
        shift = db.Trans(-bbox.left, -bbox.bottom)
        self.cell.transform(shift)
        self.pins = [(net, layer, shift * box, direction, use)
                     for net, layer, box, direction, use in self.pins]
        return self.cell.bbox()

    def write(self, gds, lef, clear, order):
        """Writes the GDS and the abstract, with the pins in the subcircuit's port order. `clear`
        maps a layer to the boxes that hold only pins; the obstruction of that layer leaves them out."""
        named = {pin[0] for pin in self.pins}
        if named != set(order):
            raise ValueError(f"pins {sorted(named)} against ports {sorted(order)}")
        self.pins.sort(key=lambda pin: order.index(pin[0]))
        bbox = self.cell.bbox()
        self.layout.write(str(gds))
        um = self.layout.dbu
        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {self.name}", "  CLASS BLOCK ;", f"  FOREIGN {self.name} 0 0 ;",
                 "  ORIGIN 0 0 ;", f"  SIZE {bbox.width() * um:.3f} BY {bbox.height() * um:.3f} ;"]
        for net, layer, box, direction, use in self.pins:
            lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                      f"      LAYER {LEF_LAYERS[layer]} ;", f"        RECT {rect(box, um)} ;",
                      "    END", f"  END {net}"]
        lines.append("  OBS")
        for layer in OBSTRUCTED:
            region = db.Region(bbox) - db.Region(clear.get(layer, []))
            lines.append(f"    LAYER {layer} ;")
            for polygon in region.merged().each():
                for piece in polygon.decompose_trapezoids():
                    lines.append(f"      RECT {rect(piece.bbox(), um)} ;")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.write_text("\n".join(lines))


def boxes(cell, layer):
    return [shape.bbox() for shape in cell.shapes(layer).each() if shape.is_box() or shape.is_polygon()]


def rect(box, um):
    return f"{box.left * um:.3f} {box.bottom * um:.3f} {box.right * um:.3f} {box.top * um:.3f}"
