from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tansel.errors import TanselError

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "polyres": (66, 13),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

DROP = 0.4
MET3_SHORTEST = 0.6
PITCH = 0.75
BAR = 0.4
CELL_GAP = 2.1


class LayoutError(TanselError):
    pass


def snap(value):
    return round(value * 200) / 200


def nanometres(value):
    return 5 * round(value * 200)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((nanometres(x0), nanometres(x1)))
        y0, y1 = sorted((nanometres(y0), nanometres(y1)))
        self.cell.shapes(self.indexes[layer]).insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y, half = nanometres(x), nanometres(y), round(size * 500)
        self.cell.shapes(self.indexes[layer]).insert(db.Box(x - half, y - half, x + half, y + half))

    def label(self, text, x, y):
        self.cell.shapes(self.indexes["met3.label"]).insert(db.Text(text, db.Trans(nanometres(x), nanometres(y))))
        self.square("met3.pin", x, y, 0.4)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    scale = layout.dbu
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.bbox()
            found.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return sorted(found)


@dataclass
class Geometry:
    name: str
    bbox: tuple
    strips: list = field(default_factory=list)
    top_pads: list = field(default_factory=list)
    bottom_pads: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    ring_top: tuple = None

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def read_geometry(layout, cell):
    box = cell.bbox()
    scale = layout.dbu
    geometry = Geometry(cell.name, (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    for shape in boxes(layout, cell, "met1"):
        x0, y0, x1, y1 = shape
        if y0 < 0 < y1:
            geometry.strips.append(shape)
        elif y0 >= 0:
            geometry.top_pads.append(shape)
        else:
            geometry.bottom_pads.append(shape)
    geometry.fingers = [shape for shape in boxes(layout, cell, "poly")]
    li = boxes(layout, cell, "li")
    if not li:
        raise LayoutError(f"device cell {cell.name} has no local interconnect ring")
    geometry.ring_top = max(li, key=lambda shape: (shape[3], shape[2] - shape[0]))
    if geometry.ring_top[2] - geometry.ring_top[0] < 0.6 * geometry.width:
        raise LayoutError(f"device cell {cell.name} has no guard ring across its top")
    return geometry


@dataclass
class Anchor:
    net: str
    x0: float
    x1: float
    y: float

    @property
    def fixed(self):
        return self.x0 == self.x1


def load_devices(distinct, work_folder, magic):
    from tansel.layout import devices as generators

    paths = generators.draw(distinct, Path(work_folder) / "devices", magic=magic)
    layout = db.Layout()
    layout.dbu = 0.001
    for path in paths.values():
        layout.read(str(path))
    geometries = {}
    for cell in distinct:
        found = layout.cell(cell.name)
        if found is None:
            raise LayoutError(f"Magic's layout of {cell.name} holds no cell of that name")
        geometries[cell.name] = read_geometry(layout, found)
    return layout, geometries


def shift(shape, x, y):
    return (shape[0] + x, shape[1] + y, shape[2] + x, shape[3] + y)


def bar_span(geometry, x):
    return geometry.bbox[0] + x + 0.1, geometry.bbox[2] + x - 0.1


def ring_bar(canvas, ring, net, x0, x1):
    y = (ring[1] + ring[3]) / 2
    start = ring[0] + 0.3
    stop = ring[2] - 0.3
    position = start
    while position <= stop:
        canvas.square("mcon", position, y, 0.17)
        position += 0.5
    canvas.box("met1", ring[0] + 0.1, y - 0.145, ring[2] - 0.1, y + 0.145)
    position = ring[0] + 0.5
    while position <= ring[2] - 0.5:
        canvas.via1(position, y)
        position += 2.0
    canvas.box("met2", min(x0, ring[0] + 0.1), y - BAR / 2, max(x1, ring[2] - 0.1), y + BAR / 2)
    return Anchor(net, min(x0, ring[0] + 0.1), max(x1, ring[2] - 0.1), y)


def strip_via(canvas, strip, y):
    x = (strip[0] + strip[2]) / 2
    canvas.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
    canvas.via1(x, y)
    return x


def gate_bars(canvas, geometry, x, y, net, span):
    anchors = []
    for pads, upward in ((geometry.top_pads, True), (geometry.bottom_pads, False)):
        if not pads:
            continue
        pads = [shift(pad, x, y) for pad in pads]
        if upward:
            base = min(pad[1] for pad in pads)
            top = base + 0.32
        else:
            top = max(pad[3] for pad in pads)
            base = top - 0.32
        canvas.box("met1", min(pad[0] for pad in pads), base, max(pad[2] for pad in pads), top)
        middle = (base + top) / 2
        for pad in pads:
            canvas.via1((pad[0] + pad[2]) / 2, middle)
        canvas.box("met2", span[0], middle - BAR / 2, span[1], middle + BAR / 2)
        anchors.append(Anchor(net, span[0], span[1], middle))
        if upward and len(pads) == len(geometry.fingers):
            break
    return anchors


def wire_mos(canvas, geometry, x, y, nets):
    span = bar_span(geometry, x)
    anchors = [ring_bar(canvas, shift(geometry.ring_top, x, y), nets["b"], *span)]
    anchors += gate_bars(canvas, geometry, x, y, nets["g"], span)
    strips = [shift(strip, x, y) for strip in geometry.strips]
    if len(strips) < 2:
        raise LayoutError(f"device cell {geometry.name} has {len(strips)} source and drain strips")
    roles = ["s" if index % 2 == 0 else "d" for index in range(len(strips))]
    if len(strips) == 2:
        for strip, role in zip(strips, roles):
            middle = (strip[1] + strip[3]) / 2
            centre = strip_via(canvas, strip, middle)
            canvas.box("met2", centre - 0.185, middle - 0.16, centre + 0.185, middle + 0.16)
            anchors.append(Anchor(nets[role], centre, centre, middle))
        return anchors
    low, high = strips[0][1], strips[0][3]
    for role, fraction in (("s", 0.3), ("d", 0.7)):
        level = snap(low + (high - low) * fraction)
        for strip, strip_role in zip(strips, roles):
            if strip_role == role:
                strip_via(canvas, strip, level)
        canvas.box("met2", span[0], level - BAR / 2, span[1], level + BAR / 2)
        anchors.append(Anchor(nets[role], span[0], span[1], level))
    return anchors


def wire_resistor(canvas, geometry, x, y, nets):
    span = bar_span(geometry, x)
    anchors = [ring_bar(canvas, shift(geometry.ring_top, x, y), nets["body"], *span)]
    tops = sorted(shift(pad, x, y) for pad in geometry.top_pads)
    bottoms = sorted(shift(pad, x, y) for pad in geometry.bottom_pads)
    if not tops or len(tops) != len(bottoms):
        raise LayoutError(f"resistor cell {geometry.name} has {len(tops)} top and {len(bottoms)} bottom contacts")

    # chain the stripes into one resistor, joined alternately at the bottom and the top
    for index in range(len(tops) - 1):
        pads = bottoms if index % 2 == 0 else tops
        first, second = pads[index], pads[index + 1]
        canvas.box("met1", first[0], max(first[1], second[1]), second[2], min(first[3], second[3]))
    last = len(tops) - 1
    end = bottoms[last] if last % 2 == 0 else tops[last]
    start = tops[0]

    # with both ends at the top, each end's bar covers only its own side of the cell
    shared = last % 2 == 1

    for net, pad, side in ((nets["a"], start, "left"), (nets["b"], end, "right")):
        middle = (pad[1] + pad[3]) / 2
        centre = (pad[0] + pad[2]) / 2
        canvas.box("met1", centre - 0.145, middle - 0.175, centre + 0.145, middle + 0.175)
        canvas.via1(centre, middle)
        if not shared:
            x0, x1 = span
        elif side == "left":
            x0, x1 = span[0], max(pad[2], centre + 0.2)
        else:
            x0, x1 = min(pad[0], centre - 0.2), span[1]
        canvas.box("met2", x0, middle - BAR / 2, x1, middle + BAR / 2)
        anchors.append(Anchor(net, x0, x1, middle))
    return anchors


def allocate_drops(anchors, name):
    by_net = {}
    for anchor in anchors:
        by_net.setdefault(anchor.net, []).append(anchor)
    used = []
    drops = []

    def free(position):
        return all(abs(position - other) >= PITCH - 1e-6 for other in used)

    fixed = [anchor for anchor in anchors if anchor.fixed]
    for anchor in fixed:
        if not free(anchor.x0):
            raise LayoutError(f"{name}: two fixed contacts of {anchor.net} lie too close")
        used.append(anchor.x0)
        drops.append((anchor.net, anchor.x0))

    margin = 0.145
    for net, group in sorted(by_net.items(), key=lambda item: min(a.x1 - a.x0 for a in item[1])):
        if any(anchor.fixed for anchor in group):
            continue
        low = max(anchor.x0 for anchor in group) + margin
        high = min(anchor.x1 for anchor in group) - margin
        position = snap(low)
        while position <= high + 1e-9 and not free(position):
            position = snap(position + 0.05)
        if position > high + 1e-9:
            raise LayoutError(f"{name}: no room for the connection of net {net}")
        used.append(position)
        drops.append((net, position))

    result = []
    for net, position in drops:
        levels = [anchor.y for anchor in by_net[net]
                  if anchor.x0 - 1e-9 <= position - (0 if anchor.fixed else margin)
                  and position + (0 if anchor.fixed else margin) <= anchor.x1 + 1e-9
                  and (not anchor.fixed or abs(anchor.x0 - position) < 1e-9)]
        result.append((net, position, levels))
    return result


@dataclass
class Row:
    name: str
    top: float = 0.0
    tracks: dict = field(default_factory=dict)
    drops: list = field(default_factory=list)
    shields: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)


def route_row(canvas, row, channel_bottom, order=None):
    nets = []
    for net, _, _ in row.drops:
        if net not in nets:
            nets.append(net)
    entries = order(nets) if order else [(net, False) for net in nets]
    if sorted(net for net, shield in entries if not shield) != sorted(nets):
        raise LayoutError(f"row {row.name}: the track order leaves out or repeats a net")
    row.tracks = {}
    row.shields = []
    for index, (net, shield) in enumerate(entries):
        level = channel_bottom + 0.6 + index * PITCH
        if shield:
            row.shields.append((net, level))
        else:
            row.tracks[net] = level
    row.spans = draw_drops(canvas, row)
    return channel_bottom + 0.6 + len(entries) * PITCH


def pack_row(canvas, row, channel_bottom, risers=None, reach=None):
    risers = risers or {}
    reach = reach or {}
    positions = {}
    for net, position, _ in row.drops:
        positions.setdefault(net, []).append(position)
    for net, places in risers.items():
        positions.setdefault(net, []).extend(places)
    for net, x in reach.items():
        if net in positions:
            positions[net].append(x)

    # nets whose tracks do not overlap share a level, left edge first
    ends = []
    row.tracks = {}
    row.shields = []
    for net, places in sorted(positions.items(), key=lambda item: (min(item[1]), max(item[1]), item[0])):
        low, high = min(places), max(places)
        level = next((index for index, end in enumerate(ends) if end + PITCH <= low + 1e-9), len(ends))
        if level == len(ends):
            ends.append(high)
        else:
            ends[level] = high
        row.tracks[net] = channel_bottom + 0.6 + level * PITCH
    spans = draw_drops(canvas, row)
    for net, places in risers.items():
        low, high = spans.get(net, (min(places), max(places)))
        spans[net] = (min(low, *places), max(high, *places))
    row.spans = spans
    return channel_bottom + 0.6 + len(ends) * PITCH


def draw_drops(canvas, row):
    spans = {}
    for net, position, levels in row.drops:
        track = row.tracks[net]
        for level in levels:
            canvas.via2(position, level)
        low, high = min(*levels, track) - 0.2, max(*levels, track) + 0.2
        canvas.box("met3", position - DROP / 2, low, position + DROP / 2, max(high, low + MET3_SHORTEST))
        canvas.via3(position, track)
        low, high = spans.get(net, (position, position))
        spans[net] = (min(low, position), max(high, position))
    return spans


def draw_tracks(canvas, row, spines):
    spans = row.spans
    left = min(low for low, _ in spans.values())
    for net, level in row.shields:
        if net not in spines:
            raise LayoutError(f"row {row.name}: shield net {net} has no spine")
        spines[net].levels.append(level)
        canvas.via3(spines[net].x, level)
        canvas.box("met4", left - 0.2, level - DROP / 2, spines[net].x + 0.2, level + DROP / 2)
    for net, (low, high) in spans.items():
        track = row.tracks[net]
        if net in spines:
            low = min(low, spines[net].x)
            high = max(high, spines[net].x)
            spines[net].levels.append(track)
            canvas.via3(spines[net].x, track)
        canvas.box("met4", low - 0.2, track - DROP / 2, high + 0.2, track + DROP / 2)


@dataclass
class Spine:
    net: str
    x: float
    levels: list = field(default_factory=list)


def ring(canvas, kind, x0, y0, x1, y1, width=0.5):
    implant = "psdm" if kind == "p" else "nsdm"
    pieces = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
              (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for piece in pieces:
        canvas.box("tap", *piece)
        canvas.box(implant, piece[0] - 0.125, piece[1] - 0.125, piece[2] + 0.125, piece[3] + 0.125)
        canvas.box("hvi", piece[0] - 0.2, piece[1] - 0.2, piece[2] + 0.2, piece[3] + 0.2)
    half = width / 2
    li = 0.165
    canvas.box("li", x0 + half - li, y0 + half - li, x1 - half + li, y0 + half + li)
    canvas.box("li", x0 + half - li, y1 - half - li, x1 - half + li, y1 - half + li)
    canvas.box("li", x0 + half - li, y0 + half - li, x0 + half + li, y1 - half + li)
    canvas.box("li", x1 - half - li, y0 + half - li, x1 - half + li, y1 - half + li)
    for (ax, ay, bx, by) in ((x0 + half, y0 + half, x1 - half, y0 + half), (x0 + half, y1 - half, x1 - half, y1 - half),
                             (x0 + half, y0 + half, x0 + half, y1 - half), (x1 - half, y0 + half, x1 - half, y1 - half)):
        length = max(bx - ax, by - ay)
        count = int((length - 0.6) / 0.51)
        for step in range(count + 1):
            t = 0.3 + step * 0.51
            if ax == bx:
                canvas.square("licon", ax, ay + t, 0.17)
            else:
                canvas.square("licon", ax + t, ay, 0.17)
    return (x0 + half - li, y1 - half - li, x1 - half + li, y1 - half + li)


def wire_pair_row(canvas, geometry, x, y, pattern, gates, drains, tail, dummies=1):
    strips = [shift(strip, x, y) for strip in geometry.strips]
    fingers = sorted(shift(finger, x, y) for finger in geometry.fingers)
    tops = sorted(shift(pad, x, y) for pad in geometry.top_pads)
    bottoms = sorted(shift(pad, x, y) for pad in geometry.bottom_pads)
    units = len(pattern)
    per_unit = (len(fingers) - 2 * dummies) // units
    if per_unit * units + 2 * dummies != len(fingers) or per_unit % 2:
        raise LayoutError(f"pair cell {geometry.name} does not split into {units} units of an even finger count")
    if len(tops) != len(fingers) or len(bottoms) != len(fingers):
        raise LayoutError(f"pair cell {geometry.name} lacks a gate contact at each end of each finger")

    def unit_of(finger):
        inner = finger - dummies
        return pattern[inner // per_unit] if 0 <= inner < per_unit * units else None

    def strip_net(index):
        if index <= dummies or index >= len(strips) - 1 - dummies:
            return tail
        inner = index - dummies
        return tail if inner % 2 == 0 else drains[pattern[(inner - 1) // per_unit]]

    span = bar_span(geometry, x)
    low, high = strips[0][1], strips[0][3]
    anchors = []
    # each drain bar lies next to its own device's gate bar, so the two cross couplings match
    levels = {drains["B"]: 0.25, tail: 0.5, drains["A"]: 0.75}
    for net, fraction in levels.items():
        level = snap(low + (high - low) * fraction)
        for index, strip in enumerate(strips):
            if strip_net(index) == net:
                strip_via(canvas, strip, level)
        canvas.box("met2", span[0], level - BAR / 2, span[1], level + BAR / 2)
        anchors.append(Anchor(net, span[0], span[1], level))

    # gate A from the top contacts, gate B from the bottom ones
    for letter, pads, upward in (("A", tops, True), ("B", bottoms, False)):
        middle = None
        for finger, pad in enumerate(pads):
            if unit_of(finger) != letter:
                continue
            base, top = (pad[1], pad[1] + 0.32) if upward else (pad[3] - 0.32, pad[3])
            canvas.box("met1", pad[0], base, pad[2], top)
            middle = (base + top) / 2
            canvas.via1((pad[0] + pad[2]) / 2, middle)
        canvas.box("met2", span[0], middle - BAR / 2, span[1], middle + BAR / 2)
        anchors.append(Anchor(gates[letter], span[0], span[1], middle))

    # dummy gates tied to the outer strips, which carry the tail
    for finger in list(range(dummies)) + list(range(len(fingers) - dummies, len(fingers))):
        pad = tops[finger]
        outer = strips[0] if finger < dummies else strips[-1]
        canvas.box("met1", outer[0], outer[3] - 0.1, outer[2], pad[3])
        canvas.box("met1", min(outer[0], pad[0]), pad[1], max(outer[2], pad[2]), pad[3])
    return anchors


def write_views(layout, cells, pins, out_folder, views_folder):
    from tansel.layout import lef

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    views_folder = Path(views_folder)
    views_folder.mkdir(parents=True, exist_ok=True)
    written = []

    # every file is written aside first, so that a failure leaves none of them behind
    try:
        for cell, ports in cells:
            target = out_folder / f"{cell.name}.gds"
            partial = out_folder / f".{cell.name}.gds.partial"
            options = db.SaveLayoutOptions()
            options.select_cell(cell.cell_index())
            layout.write(str(partial), options)
            written.append((partial, target))
            abstract = views_folder / f"{cell.name}.lef"
            partial = views_folder / f".{cell.name}.lef.partial"
            lef.write(layout, cell, ports, pins, partial)
            written.append((partial, abstract))
        for partial, target in written:
            partial.replace(target)
    finally:
        for partial, _ in written:
            if partial.exists():
                partial.unlink()
    return [target for _, target in written]
