import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
}

CUTS = {"licon", "mcon", "via1", "via2", "via3"}

KINDS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")

# pitches in nm
COLUMN = 600          # contacted diffusion between two gates
TAP = 600             # tap width
TAP_GAP = 500         # diffusion to tap, implants meet halfway
MARGIN = 500          # tap to strip edge
STRAP_PITCH = 800
STRAP_WIDTH = 400
DROP_PITCH = 800
DROP_WIDTH = 400
DROP_START = 600      # first drop from the item's left edge
HEAD = 400            # poly head, contacted
HEAD_GAP = 350        # diffusion to poly head
METAL1 = 320          # column and stub width, wide enough for via1


def nm(value):
    """Microns to integer nanometres on the 5 nm grid."""
    result = int(round(value * 1000))
    if result % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return result


def unique(values):
    return list(dict.fromkeys(values))


def half(value):
    """Half of a length, rounded down to the 5 nm grid."""
    return value // 10 * 5


class Canvas:
    """One flat cell; boxes are given in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions = {key: db.Region() for key in LAYERS}
        self.cuts = {key: set() for key in CUTS}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if layer in CUTS:
            self.cuts[layer].add((box.left, box.bottom, box.right, box.top))
        else:
            self.regions[layer].insert(box)

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def write(self, path):
        for key, (layer, datatype) in LAYERS.items():
            index = self.layout.layer(layer, datatype)
            shapes = self.cell.shapes(index)
            if key in CUTS:
                for box in sorted(self.cuts[key]):
                    shapes.insert(db.Box(*box))
            else:
                shapes.insert(self.regions[key].merged())
        for layer, text, x, y in self.texts:
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        self.layout.write(str(path))


def via1(canvas, x, y):
    canvas.cut("via1", x, y, 150)


def via2(canvas, x, y):
    canvas.cut("via2", x, y, 200)


def via3(canvas, x, y):
    canvas.cut("via3", x, y, 200)


def strap(canvas, net_xs, y):
    """Horizontal met2 strap over the given x positions."""
    canvas.box("met2", min(net_xs) - STRAP_WIDTH // 2, y - STRAP_WIDTH // 2,
               max(net_xs) + STRAP_WIDTH // 2, y + STRAP_WIDTH // 2)


def contact_column(canvas, x, y1, y2):
    """licon, li and mcon along a diffusion or tap column from y1 to y2.
    Returns the bottom of the met1 that must cover the mcons."""
    count = max(1, (y2 - y1 - 200 - 170) // 360 + 1)
    span = (count - 1) * 360 + 170
    start = y1 + half(y2 - y1 - span)
    for i in range(count):
        y = start + 85 + i * 360
        canvas.cut("licon", x, y, 170)
        canvas.cut("mcon", x, y, 170)
    canvas.box("li", x - 85, start - 80, x + 85, start + span + 80)
    return start - 60


class Item:
    """Something a row places: it has a size, a list of nets and draws
    itself with its lower left corner at (x, y)."""

    width = 0
    height = 0
    nets = []

    def draw(self, canvas, x, y):
        """Draws the item and returns (drops, well); drops is a list of
        (net, x, top) with the met3 drop still to be drawn from top down,
        well a box for the row's n-well or None."""
        raise NotImplementedError


class Unit(Item):
    """Strips of one device side by side, placed by a row as one item."""

    def __init__(self, strips, gap=1.0):
        self.strips = list(strips)
        self.gap = nm(gap)
        self.nets = unique(net for strip in self.strips for net in strip.nets)
        self.width = sum(strip.width for strip in self.strips) + self.gap * (len(self.strips) - 1)
        self.height = max(strip.height for strip in self.strips)

    def draw(self, canvas, x, y):
        drops = []
        for strip in self.strips:
            strip_drops, _ = strip.draw(canvas, x, y)
            drops += strip_drops
            x += strip.width + self.gap
        return drops, None


def strips(device, names, *layouts, dummies=0):
    """Strips for the instances named (by instance name in `device`), each layout a
    (columns, gates) pair; the instances must have equal fingers, and the layouts
    must hold all their fingers and `dummies` shorted ones."""
    names = names.split()
    fingers = [device[name].finger() for name in names]
    sizes = {(finger["kind"], round(finger["w"], 3), round(finger["l"], 3)) for finger in fingers}
    if len(sizes) > 1:
        listed = ", ".join(f"{name} {finger['kind']} {finger['w']:g}/{finger['l']:g}"
                           for name, finger in zip(names, fingers))
        raise ValueError(f"instances sharing a strip differ in their fingers: {listed}")
    count = sum(device[name].nf for name in names)
    drawn = sum(len(gates) for _, gates in layouts) - dummies
    if drawn != count:
        raise ValueError(f"{' '.join(names)}: {count} fingers in the netlist, {drawn} drawn")
    return [Strip(**fingers[0], columns=columns, gates=gates) for columns, gates in layouts]


def dummy(device, name, rail):
    """One shorted finger of instance `name`, drawn as a strip of its own with
    gate, source and drain on `rail`, to stand beside a matched strip."""
    return Strip(**device[name].finger(), columns=[rail, rail], gates=[rail])


class Strip(Item):
    """One diffusion strip: gates[k] lies between columns[k] and
    columns[k + 1]; w and l are one finger's."""

    def __init__(self, kind, w, l, columns, gates, body=None):
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind}")
        if len(columns) != len(gates) + 1:
            raise ValueError("a strip needs one more column than gates")
        self.kind = kind
        self.pmos = kind.startswith("pfet")
        self.lvt = kind.endswith("_lvt")
        self.body = body or ("vdd" if self.pmos else "vss")
        self.w = nm(w)
        self.l = nm(l)
        self.columns = list(columns)
        self.gates = list(gates)
        self.column_nets = unique([self.body] + self.columns)
        self.gate_nets = unique(self.gates)
        self.nets = unique(self.column_nets + self.gate_nets)

        # horizontal
        self.tap_left = MARGIN
        self.diff_left = self.tap_left + TAP + TAP_GAP
        self.pitch = COLUMN + self.l
        self.diff_right = self.diff_left + len(self.gates) * self.pitch + COLUMN
        self.tap_right = self.diff_right + TAP_GAP
        natural = self.tap_right + TAP + MARGIN
        needed = DROP_START * 2 + DROP_PITCH * (len(self.nets) - 1)
        self.width = max(natural, needed)

        # vertical, from the bottom: gate straps, poly heads, diffusion, strap zone
        self.gate_strap_y = {net: 600 + STRAP_PITCH * i for i, net in enumerate(self.gate_nets)}
        self.head_y = 600 + STRAP_PITCH * len(self.gate_nets)
        self.diff_bottom = self.head_y + HEAD // 2 + HEAD_GAP
        self.tap_height = max(self.w, 600)
        top = self.diff_bottom + max(self.w, self.tap_height)
        self.strap_y = {net: top + 700 + STRAP_PITCH * i for i, net in enumerate(self.column_nets)}
        self.height = max(self.strap_y.values()) + 600

    def column_x(self, k):
        return self.diff_left + k * self.pitch + COLUMN // 2

    def gate_x(self, k):
        return self.diff_left + COLUMN + k * self.pitch + self.l // 2

    def draw(self, canvas, x, y):
        yd = y + self.diff_bottom
        yt = yd + self.w
        diff_type, tap_type = ("psdm", "nsdm") if self.pmos else ("nsdm", "psdm")
        column_xs = {net: [] for net in self.nets}
        gate_xs = {net: [] for net in self.nets}

        # diffusion and implants
        canvas.box("diff", x + self.diff_left, yd, x + self.diff_right, yt)
        canvas.box(diff_type, x + self.diff_left - TAP_GAP // 2, yd - 250,
                   x + self.diff_right + TAP_GAP // 2, yt + 250)
        if self.lvt:
            canvas.box("lvtn", x + self.diff_left - 250, yd - 250, x + self.diff_right + 250, yt + 250)

        # body taps
        for tap_x in (self.tap_left, self.tap_right):
            left = x + tap_x
            canvas.box("tap", left, yd, left + TAP, yd + self.tap_height)
            canvas.box(tap_type, left - TAP_GAP // 2, yd - 250, left + TAP + TAP_GAP // 2,
                       yd + self.tap_height + 250)
            center = left + TAP // 2
            bottom = contact_column(canvas, center, yd, yd + self.tap_height)
            canvas.box("met1", center - METAL1 // 2, bottom, center + METAL1 // 2,
                       y + self.strap_y[self.body] + 200)
            column_xs[self.body].append(center)

        # source and drain columns
        for k, net in enumerate(self.columns):
            center = x + self.column_x(k)
            bottom = contact_column(canvas, center, yd, yt)
            canvas.box("met1", center - METAL1 // 2, bottom, center + METAL1 // 2,
                       y + self.strap_y[net] + 200)
            column_xs[net].append(center)

        # gates, each with its own contacted head and met1 stub
        head_y = y + self.head_y
        head_width = max(self.l, HEAD)
        for k, net in enumerate(self.gates):
            center = x + self.gate_x(k)
            canvas.box("poly", center - self.l // 2, yd - HEAD_GAP, center + self.l // 2, yt + 130)
            canvas.box("poly", center - head_width // 2, head_y - HEAD // 2,
                       center + head_width // 2, head_y + HEAD // 2)
            canvas.box("npc", center - head_width // 2, head_y - HEAD // 2,
                       center + head_width // 2, head_y + HEAD // 2)
            canvas.cut("licon", center, head_y, 170)
            canvas.box("li", center - 165, head_y - 165, center + 165, head_y + 165)
            canvas.cut("mcon", center, head_y, 170)
            canvas.box("met1", center - METAL1 // 2, y + self.gate_strap_y[net] - 200,
                       center + METAL1 // 2, head_y + 160)
            gate_xs[net].append(center)

        # straps, drops and the vias between them
        drops = []
        for i, net in enumerate(self.nets):
            drop_x = x + DROP_START + i * DROP_PITCH
            straps = []
            if net in self.strap_y:
                straps.append((y + self.strap_y[net], column_xs[net]))
            if net in self.gate_strap_y:
                straps.append((y + self.gate_strap_y[net], gate_xs[net]))
            for strap_y, xs in straps:
                for via_x in xs:
                    via1(canvas, via_x, strap_y)
                strap(canvas, xs + [drop_x], strap_y)
                via2(canvas, drop_x, strap_y)
            drops.append((net, drop_x, max(strap_y for strap_y, _ in straps) + 300))

        well = None
        if self.pmos:
            well = (x + self.tap_left - 300, yd - 300, x + self.tap_right + TAP + 300,
                    yd + max(self.w, self.tap_height) + 300)
        return drops, well


class Resistor(Item):
    """res_high_po between a and b, horizontal, in `segments` straight pieces
    in series whose lengths add up to l exactly; the body is the substrate."""

    HEAD_LENGTH = 2080    # poly beyond the marker: 2.0 um contact slot and 0.08 um
    SEGMENT_GAP = 1000

    def __init__(self, w, l, a, b, segments=1):
        if segments < 1:
            raise ValueError("a resistor needs at least one segment")
        self.w = nm(w)
        self.l = nm(l)
        self.a = a
        self.b = b
        piece = self.l // segments // 5 * 5
        self.lengths = [piece] * (segments - 1) + [self.l - piece * (segments - 1)]
        self.nets = unique([a, b])

        self.body_y = 1500
        self.starts = []
        start = 3000
        for length in self.lengths:
            self.starts.append(start)
            start += length + 2 * self.HEAD_LENGTH + self.SEGMENT_GAP
        end = self.starts[-1] + self.lengths[-1]
        self.riser_x = {a: self.starts[0] - 1000, b: end + 1000}
        self.strap_y = {net: self.body_y + 1700 + STRAP_PITCH * i for i, net in enumerate(self.nets)}
        self.width = end + self.HEAD_LENGTH + 200 + 800
        self.height = max(self.strap_y.values()) + 600

    def draw(self, canvas, x, y):
        yb = y + self.body_y
        half_w = self.w // 2
        first = x + self.starts[0] - self.HEAD_LENGTH
        last = x + self.starts[-1] + self.lengths[-1] + self.HEAD_LENGTH

        # implants and resistor marker layers around the whole chain
        canvas.box("rpm", first - 200, yb - half_w - 290, last + 200, yb + self.w - half_w + 290)
        canvas.box("psdm", first - 400, yb - half_w - 490, last + 400, yb + self.w - half_w + 490)
        canvas.box("npc", first - 95, yb - half_w - 95, last + 95, yb + self.w - half_w + 95)

        for start, length in zip(self.starts, self.lengths):
            left = x + start
            right = left + length
            canvas.box("poly", left - self.HEAD_LENGTH, yb - half_w, right + self.HEAD_LENGTH,
                       yb + self.w - half_w)
            canvas.box("polyres", left, yb - half_w, right, yb + self.w - half_w)

            # contact heads: one 0.19 x 2.0 um licon slot each
            for head_left, head_right in ((left - 2000, left), (right, right + 2000)):
                canvas.box("licon", head_left, yb - 95, head_right, yb + 95)
            for outer, inner in ((left - self.HEAD_LENGTH, left + 80), (right - 80, right + self.HEAD_LENGTH)):
                canvas.box("li", outer, yb - half_w, inner, yb + self.w - half_w)
                middle = (outer + inner) // 2 // 5 * 5
                for i in range(-2, 3):
                    canvas.cut("mcon", middle + i * 360, yb, 170)
            canvas.box("met1", left - 2050, yb - 295, left + 55, yb + 295)
            canvas.box("met1", right - 55, yb - 295, right + 2050, yb + 295)

        # metal joints between the pieces
        for (start, length), following in zip(zip(self.starts, self.lengths), self.starts[1:]):
            canvas.box("met1", x + start + length - 55, yb - 295, x + following + 55, yb + 295)

        drops = []
        for i, net in enumerate(self.nets):
            riser = x + self.riser_x[net]
            strap_y = y + self.strap_y[net]
            drop_x = x + DROP_START + i * DROP_PITCH
            canvas.box("met1", riser - METAL1 // 2, yb, riser + METAL1 // 2, strap_y + 200)
            via1(canvas, riser, strap_y)
            strap(canvas, [riser, drop_x], strap_y)
            via2(canvas, drop_x, strap_y)
            drops.append((net, drop_x, strap_y + 300))
        return drops, None


class Mim(Item):
    """cap_mim_m3_1 of w by l um: met3 bottom plate, met4 top plate through
    via3; the top plate leaves on met4 to the right and comes down on met3."""

    def __init__(self, w, l, top, bottom):
        self.w = nm(w)
        self.l = nm(l)
        self.top = top
        self.bottom = bottom
        self.nets = [top, bottom]
        self.cap_x = 1000
        self.cap_y = 2000
        # capm.11: unrelated met3 keeps 1.34 um from the MIM
        self.top_drop_x = self.cap_x + self.w + 200 + 2000 + DROP_WIDTH // 2
        self.width = self.top_drop_x + DROP_WIDTH // 2 + 600
        self.height = self.cap_y + self.l + 200 + 600

    def draw(self, canvas, x, y):
        left = x + self.cap_x
        bottom = y + self.cap_y
        right = left + self.w
        top = bottom + self.l
        canvas.box("capm", left, bottom, right, top)
        canvas.box("met3", left - 200, bottom - 200, right + 200, top + 200)
        canvas.box("met4", left + 300, bottom + 300, right - 300, top - 300)

        # via3 array on the capm
        count_x = (self.w - 1200) // 1000 + 1
        count_y = (self.l - 1200) // 1000 + 1
        start_x = left + half(self.w - (count_x - 1) * 1000)
        start_y = bottom + half(self.l - (count_y - 1) * 1000)
        for i in range(count_x):
            for j in range(count_y):
                via3(canvas, start_x + i * 1000, start_y + j * 1000)

        # top plate exit
        drop_x = x + self.top_drop_x
        canvas.box("met4", right - 1000, bottom + 300, drop_x + 300, bottom + 1300)
        via3(canvas, drop_x, bottom + 500)
        via3(canvas, drop_x, bottom + 1100)

        bottom_drop = left
        return [(self.top, drop_x, bottom + 1300), (self.bottom, bottom_drop, bottom)], None


class ResistorRow(Item):
    """Equal res_high_po segments standing side by side, each w by l um, with a p tap on
    `body` at each end of the row. segments[k] = (bottom, top) gives the nets of the k-th
    segment's two heads from the left. The heads of one net at one end of the row share a
    met2 strap, a net strapped at both ends is joined on met3, and the nets in `ends` drop
    to the channel; the body is the substrate."""

    HEAD_LENGTH = 2080    # poly beyond the marker: 2.0 um contact slot and 0.08 um
    PITCH = 2000          # segment to segment
    TAP_GAP = 2000        # tap to poly
    STRAP_GAP = 700       # poly end to the first strap
    CLEARANCE = 1000      # between two straps on one track

    def __init__(self, w, l, segments, ends, body="vss"):
        self.w = nm(w)
        self.l = nm(l)
        self.segments = list(segments)
        self.body = body
        self.nets = unique(list(ends) + [body])

        # met3 columns: the drops, then the nets strapped at both ends that do not drop
        bottoms = [bottom for bottom, _ in self.segments] + [body, body]
        tops = [top for _, top in self.segments]
        joined = [net for net in unique(bottoms) if net in tops and net not in self.nets]
        self.column_x = {net: DROP_START + i * DROP_PITCH for i, net in enumerate(self.nets + joined)}

        # horizontal: columns, left tap, segments, right tap
        self.tap_x = [max(self.column_x.values()) + DROP_WIDTH // 2 + 1000]
        first = self.tap_x[0] + TAP + self.TAP_GAP + self.w // 2
        self.segment_x = [first + k * self.PITCH for k in range(len(self.segments))]
        self.tap_x.append(self.segment_x[-1] + self.w - self.w // 2 + self.TAP_GAP)
        self.width = self.tap_x[1] + TAP + MARGIN

        # heads by end of the row, the taps with the bottom heads
        heads = {"bottom": [(x, bottom) for x, (bottom, _) in zip(self.segment_x, self.segments)]
                 + [(x + TAP // 2, body) for x in self.tap_x],
                 "top": [(x, top) for x, (_, top) in zip(self.segment_x, self.segments)]}
        self.straps = {end: self.tracks(heads[end]) for end in heads}

        # vertical: bottom straps, body, top straps
        count = max([track for _, _, track in self.straps["bottom"].values()] + [-1]) + 1
        self.body_bottom = 600 + STRAP_PITCH * max(count - 1, 0) + self.STRAP_GAP + self.HEAD_LENGTH
        self.body_top = self.body_bottom + self.l
        count = max([track for _, _, track in self.straps["top"].values()] + [-1]) + 1
        self.height = self.body_top + self.HEAD_LENGTH + self.STRAP_GAP + STRAP_PITCH * count + 600

    def tracks(self, heads):
        """One strap per net, {net: (xs, span, track)}, packed onto as few tracks as their
        spans allow."""
        xs = {}
        for x, net in heads:
            xs.setdefault(net, []).append(x)
        spans = {net: xs[net] + ([self.column_x[net]] if net in self.column_x else []) for net in xs}
        straps = {}
        track_ends = []
        for net in sorted(xs, key=lambda net: min(spans[net])):
            left, right = min(spans[net]), max(spans[net])
            track = next((i for i, end in enumerate(track_ends) if end + self.CLEARANCE <= left), len(track_ends))
            if track == len(track_ends):
                track_ends.append(right)
            else:
                track_ends[track] = right
            straps[net] = (xs[net], (left, right), track)
        return straps

    def strap_y(self, end, track):
        if end == "bottom":
            return self.body_bottom - self.HEAD_LENGTH - self.STRAP_GAP - STRAP_PITCH * track
        return self.body_top + self.HEAD_LENGTH + self.STRAP_GAP + STRAP_PITCH * track

    def draw(self, canvas, x, y):
        bottom = y + self.body_bottom
        top = y + self.body_top
        left = x + self.segment_x[0] - self.w // 2
        right = x + self.segment_x[-1] + self.w - self.w // 2

        # implants and resistor marker layers around the whole row
        canvas.box("rpm", left - 290, bottom - self.HEAD_LENGTH - 200, right + 290, top + self.HEAD_LENGTH + 200)
        canvas.box("psdm", left - 490, bottom - self.HEAD_LENGTH - 400, right + 490, top + self.HEAD_LENGTH + 400)
        canvas.box("npc", left - 95, bottom - self.HEAD_LENGTH - 95, right + 95, top + self.HEAD_LENGTH + 95)

        for center in self.segment_x:
            low = x + center - self.w // 2
            high = low + self.w
            center += x
            canvas.box("poly", low, bottom - self.HEAD_LENGTH, high, top + self.HEAD_LENGTH)
            canvas.box("polyres", low, bottom, high, top)

            # contact heads: one 0.19 x 2.0 um licon slot each
            canvas.box("licon", center - 95, bottom - 2000, center + 95, bottom)
            canvas.box("licon", center - 95, top, center + 95, top + 2000)
            for outer, inner in ((bottom - self.HEAD_LENGTH, bottom + 80), (top + self.HEAD_LENGTH, top - 80)):
                canvas.box("li", low, outer, high, inner)
                middle = (outer + inner) // 2 // 5 * 5
                for i in range(-2, 3):
                    canvas.cut("mcon", center, middle + i * 360, 170)
            canvas.box("met1", center - 295, bottom - 2050, center + 295, bottom + 55)
            canvas.box("met1", center - 295, top - 55, center + 295, top + 2050)

        # substrate taps, met1 down to the level of the bottom heads
        for tap_x in self.tap_x:
            center = x + tap_x + TAP // 2
            canvas.box("tap", x + tap_x, bottom, x + tap_x + TAP, top)
            canvas.box("psdm", x + tap_x - 250, bottom - 250, x + tap_x + TAP + 250, top + 250)
            contact_column(canvas, center, bottom, top)
            canvas.box("met1", center - METAL1 // 2, bottom - 2050, center + METAL1 // 2, top)

        # risers from the heads to their straps, and the straps
        strap_ys = {}
        for end, straps in self.straps.items():
            head, outward = (bottom - 2050, -200) if end == "bottom" else (top + 2050, 200)
            for net, (xs, (low, high), track) in straps.items():
                strap_y = y + self.strap_y(end, track)
                for head_x in xs:
                    canvas.box("met1", x + head_x - METAL1 // 2, strap_y + outward,
                               x + head_x + METAL1 // 2, head)
                    via1(canvas, x + head_x, strap_y)
                canvas.box("met2", x + low - STRAP_WIDTH // 2, strap_y - STRAP_WIDTH // 2,
                           x + high + STRAP_WIDTH // 2, strap_y + STRAP_WIDTH // 2)
                strap_ys.setdefault(net, []).append(strap_y)

        # met3 columns on every strap of their net; the drops continue into the channel
        drops = []
        for net, column_x in self.column_x.items():
            column_x += x
            ys = strap_ys[net]
            for strap_y in ys:
                via2(canvas, column_x, strap_y)
            if net in self.nets:
                drops.append((net, column_x, max(ys) + 300))
            else:
                canvas.box("met3", column_x - DROP_WIDTH // 2, min(ys) - 300,
                           column_x + DROP_WIDTH // 2, max(ys) + 300)
        return drops, None


def resistor_row(device, names, segments, ends, body="vss"):
    """A ResistorRow of the named res_high_po instances, which must have one size; the row
    must hold one segment for each of them besides the dummies, whose heads are both on body."""
    names = names.split()
    sizes = {(round(device[name].w, 3), round(device[name].l, 3)) for name in names}
    if len(sizes) > 1:
        listed = ", ".join(f"{name} {device[name].w:g}/{device[name].l:g}" for name in names)
        raise ValueError(f"segments sharing a row differ in size: {listed}")
    drawn = sum(1 for pair in segments if tuple(pair) != (body, body))
    if drawn != len(names):
        raise ValueError(f"{' '.join(names)}: {len(names)} segments in the netlist, {drawn} drawn")
    return ResistorRow(w=device[names[0]].w, l=device[names[0]].l, segments=segments, ends=ends, body=body)
