from .devices import Canvas, DROP_WIDTH, STRAP_WIDTH, nm, unique, via2

TRACK_PITCH = 800
TRACK_WIDTH = 400
SPINE_PITCH = 800
SPINE_WIDTH = 400
SPINE_RIGHT = -2000   # x of the spine line nearest the rows


class Row:
    """Items placed left to right, bottom edges aligned, `gap` um apart.
    A row of pfet strips gets one n-well over all of them."""

    def __init__(self, items, gap=1.0):
        self.items = list(items)
        self.gap = nm(gap)
        pmos = {getattr(item, "pmos", False) for item in self.items}
        if len(pmos) > 1:
            raise ValueError("a row holds either pfet strips only or no pfet strip")
        self.pmos = pmos == {True}
        self.nets = unique(net for item in self.items for net in item.nets)
        self.width = sum(item.width for item in self.items) + self.gap * (len(self.items) - 1)
        self.height = max(item.height for item in self.items)


class Floorplan:
    """Rows from the top down, each with its channel of met2 tracks below it,
    and the met3 spine at the left joining the channels."""

    def __init__(self, name, rows, ports, row_gap=2.0):
        self.name = name
        self.rows = list(rows)
        self.ports = list(ports)
        self.row_gap = nm(row_gap)

        channels = [row.nets for row in self.rows]
        count = {}
        for nets in channels:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        missing = [port for port in self.ports if port not in count]
        if missing:
            raise ValueError(f"ports not drawn: {' '.join(missing)}")
        spine = unique(self.ports + [net for nets in channels for net in nets if count[net] > 1])
        self.spine_x = {net: SPINE_RIGHT - i * SPINE_PITCH for i, net in enumerate(spine)}

    def draw(self, path):
        canvas = Canvas(self.name)
        track_ys = {}
        top = 0
        for row in self.rows:
            bottom = top - row.height
            x = 0
            drops = []
            wells = []
            for item in row.items:
                item_drops, well = item.draw(canvas, x, bottom)
                drops += item_drops
                if well:
                    wells.append(well)
                x += item.width + row.gap
            if wells:
                canvas.box("nwell", min(w[0] for w in wells), min(w[1] for w in wells),
                           max(w[2] for w in wells), max(w[3] for w in wells))

            # channel: one track per net, drops end on it
            tracks = {net: bottom - TRACK_PITCH * (i + 1) for i, net in enumerate(row.nets)}
            for net, track_y in tracks.items():
                xs = [drop_x for drop_net, drop_x, _ in drops if drop_net == net]
                if net in self.spine_x:
                    xs.append(self.spine_x[net])
                canvas.box("met2", min(xs) - 300, track_y - TRACK_WIDTH // 2,
                           max(xs) + 300, track_y + TRACK_WIDTH // 2)
                track_ys.setdefault(net, []).append(track_y)
            for net, drop_x, drop_top in drops:
                canvas.box("met3", drop_x - DROP_WIDTH // 2, tracks[net] - 300,
                           drop_x + DROP_WIDTH // 2, drop_top)
                via2(canvas, drop_x, tracks[net])

            top = bottom - TRACK_PITCH * (len(tracks) + 1) - self.row_gap

        # spine
        for net, spine_x in self.spine_x.items():
            ys = track_ys[net]
            low = min(min(ys) - 300, max(ys) + 300 - 1000)
            canvas.box("met3", spine_x - SPINE_WIDTH // 2, low, spine_x + SPINE_WIDTH // 2, max(ys) + 300)
            for track_y in ys:
                via2(canvas, spine_x, track_y)

        # ports on the spine end of the top track
        for net in self.ports:
            x, y = self.spine_x[net], max(track_ys[net])
            canvas.box("met2_pin", x - STRAP_WIDTH // 2, y - STRAP_WIDTH // 2,
                       x + STRAP_WIDTH // 2, y + STRAP_WIDTH // 2)
            canvas.label("met2_label", net, x, y)

        canvas.write(path)
        return canvas
