
import klayout.db as db

from tansel import netlist
from tansel.layout import devices as generators
from tansel.layout import remove_outputs
from tansel.layout import draw
from tansel.layout.draw import CELL_GAP, PITCH, Canvas, LayoutError, Row, Spine

PAIR = ("xm1", "xm2")
PAIR_ROWS = ("ABBA", "BAAB")

# floorplan, bottom to top; devices not named here are refused
CLOCK_BAND = ("xclock.xbit1.", "xclock.xbit2.", "xclock.xbit3.", "xclock.xbit4.", "xclock.xlow.", "xclock.xhigh.",
              "xclock.xfull.", "xclock.", "xdpd", "xdnd", "xshortn", "xshortp", "xparkn", "xparkp", "xdpu", "xdnu")
RESISTOR_ROW = ("xrdrivep", "xrdriven", "xrb", "xrr", "xrdh", "xrdm", "xrdl", "xrsn", "xrcn", "xrln", "xrlp", "xrcp",
                "xrsp")
NMOS_ROW = ("xna", "xnb", "xnc", "xnr", "xsn", "xss",
            "xo1n", "xo3n", "xlfn", "xlfp", "xo2n", "xo4n", "xlcn", "xmd", "xlcp", "xcref")
PMOS_ROWS = (("xsp", "xpd", "xpr", "xpa", "xpb", "xct", "xcs", "xcr"),
             ("xo1p", "xo3p", "xt", "xcpark", "xo2p", "xo4p"))
RESET_SWITCHES = ("xresetp", "xresetn")
ROW_WIDTH = 148.0

# The clock band is filled top row first in the order above, block by block, a block being the
# smallest instance of at most BLOCK_SIZE devices and a gate one of at most GATE_SIZE. Neighbours of
# one kind and body share their well and stand closer.
BLOCK_SIZE = 20
GATE_SIZE = 8
NEIGHBOUR_GAP = 0.4
CLOCK_ROW_GAP = 0.6

# Keep the amplifier's outputs and inputs in a symmetric group between supplies, and the
# clock and drive nets apart from them, on spines and in every channel, so that their
# couplings into an and ap match.
SENSITIVE = ("an", "inp", "tail", "inn", "ap")
OUTPUTS = ("outp", "outn")
CLOCKS = ("clk", "ph1", "ph1b", "ph2", "ph2b", "drvp", "drvn", "switchp", "switchn", "reset", "resetb")
SUPPLIES = ("vdd", "vss")


def net_class(net):
    if net in SENSITIVE:
        return "sensitive"
    if net in OUTPUTS:
        return "outputs"
    if net in CLOCKS or net.startswith("xclock."):
        return "clocks"
    if net in SUPPLIES:
        return "supplies"
    return "quiet"


def track_order(nets):
    groups = {name: [] for name in ("clocks", "supplies", "quiet", "outputs", "sensitive")}
    for net in nets:
        groups[net_class(net)].append(net)
    groups["sensitive"].sort(key=SENSITIVE.index)
    groups["outputs"].sort(key=OUTPUTS.index)
    groups["clocks"].sort(key=lambda net: (net not in CLOCKS, CLOCKS.index(net) if net in CLOCKS else 0, net))
    groups["quiet"].sort()
    entries = []
    for name in ("clocks", "supplies", "quiet", "outputs", "sensitive"):
        if not groups[name]:
            continue
        if entries and name != "supplies" and not entries[-1][1] and net_class(entries[-1][0]) != "supplies":
            entries.append(("vss", True))
        entries += [(net, False) for net in groups[name]]
    return entries


def device_cell(device):
    if device.kind == "res":
        return generators.resistor_cell(device.model, device.l)
    return generators.mos_cell(device.kind, device.w, device.l, device.fingers)


def pair_cell(devices):
    first, second = (devices[name] for name in PAIR)
    if (first.w, first.l, first.fingers) != (second.w, second.l, second.fingers):
        raise LayoutError("the input pair's two devices differ in size")
    units = len(PAIR_ROWS) * len(PAIR_ROWS[0]) // 2
    per_unit = first.fingers // units
    if per_unit * units != first.fingers or per_unit % 2:
        raise LayoutError(f"the input pair's {first.fingers} fingers do not split into {units} units "
                          "of an even finger count")
    return generators.mos_cell("pfet", first.w, first.l, per_unit * len(PAIR_ROWS[0]) + 2)


def select(devices, names):
    chosen = []
    for name in names:
        if name.endswith("."):
            chosen += [device for device in devices.values() if device.name.startswith(name)]
        elif name in devices:
            chosen.append(devices[name])
        else:
            raise LayoutError(f"the floorplan places {name}, which the netlist does not have")
    return chosen


def band_blocks(devices, names):
    blocks = []
    named = []
    taken = set()
    for name in names:
        if name.endswith("."):
            members = [device for device in devices.values()
                       if device.name.startswith(name) and device.name not in taken]
            taken.update(device.name for device in members)
            blocks += [split_instances(block, GATE_SIZE) for block in split_instances(members, BLOCK_SIZE)]
        elif name in devices:
            named.append(devices[name])
            taken.add(name)
        else:
            raise LayoutError(f"the floorplan places {name}, which the netlist does not have")
    if named:
        blocks.append([named])
    return blocks


def split_instances(members, size):
    counts = {}
    for device in members:
        for prefix in prefixes(device.name):
            counts[prefix] = counts.get(prefix, 0) + 1
    groups = {}
    for device in members:
        key = next((prefix for prefix in prefixes(device.name) if counts[prefix] <= size), device.name)
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def prefixes(name):
    parts = name.split(".")
    return [".".join(parts[:depth]) + "." for depth in range(1, len(parts))]


def neighbour_gap(first, second):
    if first.kind == second.kind != "res" and first.nets["b"] == second.nets["b"]:
        return NEIGHBOUR_GAP
    return CELL_GAP


def extent(items, widths):
    gaps = sum(neighbour_gap(first, second) for first, second in zip(items, items[1:]))
    return sum(widths[item.name] for item in items) + gaps


def split_band(blocks, widths, limit):
    # the narrowest rows that need no more rows than the limit does
    count = len(fill_band(blocks, widths, limit))
    low, high = 0.0, limit
    while high - low > 0.5:
        middle = (low + high) / 2
        if len(fill_band(blocks, widths, middle)) > count:
            low = middle
        else:
            high = middle
    return fill_band(blocks, widths, high)


def fill_band(blocks, widths, limit):
    # each gate's pfets stand together and its nfets together, turned so that a gate begins
    # with the kind that its left neighbour ends with; a block that fits a row is not split
    rows = [[]]
    for block in blocks:
        trial = turn(rows[-1], block)
        if rows[-1] and extent(trial, widths) > limit:
            if extent(turn([], block), widths) <= limit:
                rows.append([])
            else:
                for gate in block:
                    trial = turn(rows[-1], [gate])
                    if rows[-1] and extent(trial, widths) > limit:
                        rows.append([])
                        trial = turn([], [gate])
                    rows[-1] = trial
                continue
        rows[-1] = turn(rows[-1], block)
    return rows


def turn(row, gates):
    row = list(row)
    for gate in gates:
        pfets = [device for device in gate if device.kind == "pfet"]
        others = [device for device in gate if device.kind != "pfet"]
        row += pfets + others if row and row[-1].kind == "pfet" else others + pfets
    return row


def band_columns(rows, nets_outside, widths):
    # Nets that join rows of the band only run on columns of their own, left of its rows when
    # their devices lie mostly in the left half and right of them otherwise. A column carries
    # nets whose row spans do not meet.
    spans = {}
    offsets = {}
    for index, items in enumerate(rows):
        for position, device in enumerate(items):
            centre = extent(items[:position + 1], widths) - widths[device.name] / 2
            for net in device.nets.values():
                low, high = spans.get(net, (index, index))
                spans[net] = (min(low, index), max(high, index))
                offsets.setdefault(net, []).append(centre)
    middle = max(extent(items, widths) for items in rows) / 2
    local = sorted((net for net, (low, high) in spans.items() if high > low and net not in nets_outside),
                   key=lambda net: (spans[net], net))
    columns = {"left": [], "right": []}
    assigned = {}
    for net in local:
        low, high = spans[net]
        side = "left" if sum(offsets[net]) / len(offsets[net]) < middle else "right"
        for index, column in enumerate(columns[side]):
            if column < low:
                columns[side][index] = high
                assigned[net] = (side, index)
                break
        else:
            assigned[net] = (side, len(columns[side]))
            columns[side].append(high)
    return assigned, len(columns["left"]), len(columns["right"])


class Floorplan:
    def __init__(self, layout, canvas, geometries, cells):
        self.layout = layout
        self.canvas = canvas
        self.geometries = geometries
        self.cells = cells
        self.rows = []
        self.y = 0.0
        self.right = 0.0

    def place_row(self, name, items, left):
        row = Row(name)
        x = left
        anchors_by_item = []
        for device in items:
            cell = self.cells[device.name]
            geometry = self.geometries[cell.name]
            origin_x = draw.snap(x - geometry.bbox[0])
            origin_y = draw.snap(self.y - geometry.bbox[1])
            self.canvas.cell.insert(db.CellInstArray(
                self.layout.cell(cell.name).cell_index(),
                db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
            if device.kind == "res":
                anchors = draw.wire_resistor(self.canvas, geometry, origin_x, origin_y, device.nets)
            else:
                anchors = draw.wire_mos(self.canvas, geometry, origin_x, origin_y, device.nets)
            anchors_by_item.append((device.name, anchors))
            row.top = max(row.top, self.y + geometry.height)
            x += geometry.width + CELL_GAP
        for name, anchors in anchors_by_item:
            row.drops += draw.allocate_drops(anchors, name)
        self.right = max(self.right, x)
        self.finish_row(row)
        return row

    def place_band_row(self, items, left, reach):
        row = Row("clock")
        x = left
        previous = None
        for device in items:
            gap = neighbour_gap(previous, device) if previous else 0.0
            x += gap
            geometry = self.geometries[self.cells[device.name].name]
            origin_x = draw.snap(x - geometry.bbox[0])
            origin_y = draw.snap(self.y - geometry.bbox[1])
            self.canvas.cell.insert(db.CellInstArray(
                self.layout.cell(geometry.name).cell_index(),
                db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
            anchors = draw.wire_mos(self.canvas, geometry, origin_x, origin_y, device.nets)
            row.drops += draw.allocate_drops(anchors, device.name)
            row.top = max(row.top, self.y + geometry.height)
            placed = draw.shift(geometry.bbox, origin_x, origin_y)

            # close neighbours share one n-well and one thick-oxide region, whose spacing rules they break apart
            if gap == NEIGHBOUR_GAP:
                bottom, top = max(placed[1], before[1]), min(placed[3], before[3])
                layers = ("nwell", "hvi") if device.kind == "pfet" else ("hvi",)
                for layer in layers:
                    self.canvas.box(layer, before[2], bottom, placed[0], top)
            x += geometry.width
            previous, before = device, placed
        self.right = max(self.right, x + CELL_GAP)

        # the tracks run over the row's own devices, whose wiring stops at metal 2
        channel_top = draw.pack_row(self.canvas, row, self.y - 0.4, reach=reach)
        self.rows.append(row)
        self.y = max(channel_top + CLOCK_ROW_GAP, row.top + CELL_GAP)
        return row

    def finish_row(self, row):
        channel_top = draw.route_row(self.canvas, row, row.top + CELL_GAP / 2, track_order)
        self.rows.append(row)
        self.y = channel_top + CELL_GAP

    def place_pair(self, devices, cell, right, switches):
        geometry = self.geometries[cell.name]
        ring = geometry.ring_top
        step = ring[1] + ring[3]
        row = Row("pair")
        first, second = (devices[name] for name in PAIR)
        gates = {"A": first.nets["g"], "B": second.nets["g"]}
        drains = {"A": first.nets["d"], "B": second.nets["d"]}
        tail = first.nets["s"]
        if {first.nets["s"], first.nets["b"], second.nets["s"], second.nets["b"]} != {tail}:
            raise LayoutError("the input pair's sources and bodies are not one net")
        sides = reset_sides(switches, gates)
        slot = max((self.geometries[self.cells[device.name].name].width for device in switches), default=0.0)
        slot += CELL_GAP if switches else 0.0
        left = right - slot - geometry.width
        origin_x = draw.snap(left - geometry.bbox[0])
        anchors = []
        bars = {}
        for index, pattern in enumerate(PAIR_ROWS):
            origin_y = draw.snap(self.y - geometry.bbox[1]) + index * step
            self.canvas.cell.insert(db.CellInstArray(
                self.layout.cell(cell.name).cell_index(),
                db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
            placed = draw.wire_pair_row(self.canvas, geometry, origin_x, origin_y, pattern, gates, drains, tail)
            anchors += placed
            bars[index] = {anchor.net: anchor for anchor in placed}
        top_ring = draw.shift(ring, origin_x, origin_y)
        anchors.append(draw.ring_bar(self.canvas, top_ring, tail, *draw.bar_span(geometry, origin_x)))
        row.top = origin_y + geometry.bbox[3]

        # the pair's drops stand in its middle, A's nets mirrored about it by B's like the switches
        order = [gates["A"], drains["A"], tail, drains["B"], gates["B"]]
        if {anchor.net for anchor in anchors} != set(order):
            raise LayoutError("the input pair's gates, drains and tail are not five nets")
        centre = origin_x + (geometry.bbox[0] + geometry.bbox[2]) / 2
        row.drops = [(net, draw.snap(centre + (index - 2) * PITCH), [anchor.y for anchor in anchors if anchor.net == net])
                     for index, net in enumerate(order)]

        # The switch on A's gate stands left of the pair on the A bar of the lower row, the switch
        # on B's gate right of it on the B bar of the upper row. The two bars lie alike about the
        # middle of the pair, so the switches are mirror images with links of one length.
        pair_box = (origin_x + geometry.bbox[0], origin_x + geometry.bbox[2])
        for side, device in sides.items():
            bar = bars[0][gates["A"]] if side == "A" else bars[len(PAIR_ROWS) - 1][gates["B"]]
            inward = 1 if side == "A" else -1
            edge = pair_box[0] if side == "A" else pair_box[1]
            row.drops += self.place_reset(device, bar, edge, inward)
        self.right = max(self.right, pair_box[1] + slot + CELL_GAP)
        self.finish_row(row)

    def place_reset(self, device, bar, edge, inward):
        geometry = self.geometries[self.cells[device.name].name]
        strips = sorted(geometry.strips)
        if len(strips) != 2:
            raise LayoutError(f"reset switch {device.name} is drawn with {len(strips)} source and drain strips")
        middle = (strips[0][1] + strips[0][3]) / 2
        origin_x = draw.snap(edge - inward * CELL_GAP - (geometry.bbox[2] if inward > 0 else geometry.bbox[0]))
        origin_y = draw.snap(bar.y - middle)
        self.canvas.cell.insert(db.CellInstArray(
            self.layout.cell(geometry.name).cell_index(),
            db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
        span = draw.bar_span(geometry, origin_x)
        bias = device.nets["b"]
        ring = draw.ring_bar(self.canvas, draw.shift(geometry.ring_top, origin_x, origin_y), bias, *span)
        gate = draw.gate_bars(self.canvas, geometry, origin_x, origin_y, device.nets["g"], span)[0]
        inner, outer = (strips[1], strips[0]) if inward > 0 else (strips[0], strips[1])
        level = origin_y + middle
        centres = {}
        for name, strip in (("inner", inner), ("outer", outer)):
            centre = draw.strip_via(self.canvas, draw.shift(strip, origin_x, origin_y), level)
            self.canvas.box("met2", centre - 0.185, level - 0.16, centre + 0.185, level + 0.16)
            centres[name] = centre

        # the sense link runs on metal 2 from the inner strip into the pair's gate bar
        reach = edge + inward * 0.5
        self.canvas.box("met2", min(centres["inner"], reach), bar.y - draw.BAR / 2,
                        max(centres["inner"], reach), bar.y + draw.BAR / 2)
        return [(bias, centres["outer"], [level, ring.y]),
                (device.nets["g"], draw.snap(centres["outer"] - inward * PITCH), [gate.y])]


def reset_sides(switches, gates):
    sides = {}
    for device in switches:
        if device.kind != "pfet":
            raise LayoutError(f"reset switch {device.name} is not a pfet")
        ends = {device.nets["d"], device.nets["s"]}
        found = [side for side, net in gates.items() if net in ends]
        if len(found) != 1 or ends != {gates[found[0]], device.nets["b"]}:
            raise LayoutError(f"reset switch {device.name} does not join one input of the pair to its body")
        if found[0] in sides:
            raise LayoutError(f"reset switches {sides[found[0]].name} and {device.name} share an input")
        sides[found[0]] = device
    return sides


def spine_order(nets):
    sensitive = [net for net in SENSITIVE if net in nets]
    order = ["vdd"] + sensitive + ["vss", "mirror", "loadgate"]
    order += sorted(net for net in nets if net_class(net) == "quiet" and net not in order)
    order += [net for net in OUTPUTS if net in nets]
    clocks = [net for net, _ in track_order([net for net in nets if net_class(net) == "clocks"])]
    order += clocks
    missing = set(nets) - set(order)
    if missing:
        raise LayoutError(f"no spine place for {', '.join(sorted(missing))}")
    return [net for net in order if net in nets]


def build_core(layout, devices_list, ports, geometries, cells, pair):
    core = layout.create_cell("preamp_core")
    canvas = Canvas(layout, core)
    devices = {device.name: device for device in devices_list}
    plan = Floorplan(layout, canvas, geometries, cells)
    widths = {name: geometries[cell.name].width for name, cell in cells.items()}

    placed = set(PAIR)
    margin = 3.0
    rings = []

    # clock generator and bridge drive chopper behind their own tap ring, the drive at the bottom
    blocks = band_blocks(devices, CLOCK_BAND)
    band = [device for block in blocks for gate in block for device in gate]
    names = {device.name for device in band}
    outside = {net for device in devices_list if device.name not in names for net in device.nets.values()}
    outside |= set(ports) | set(SUPPLIES)
    rows = split_band(blocks, widths, ROW_WIDTH)[::-1]
    assigned, left_count, right_count = band_columns(rows, outside, widths)
    rows_left = margin + max(left_count - 1, 0) * PITCH + (CELL_GAP if left_count else 0.0)
    rows_right = rows_left + max(extent(items, widths) for items in rows)
    columns = {}
    for net, (side, index) in assigned.items():
        x = rows_left - CELL_GAP - index * PITCH if side == "left" else rows_right + CELL_GAP + index * PITCH
        columns[net] = Spine(net, draw.snap(x))
    band_right = rows_right + CELL_GAP + max(right_count - 1, 0) * PITCH + margin
    reach = {net: spine.x for net, spine in columns.items()}
    reach.update({net: band_right + PITCH for net in outside})
    start = plan.y
    plan.y += margin
    for items in rows:
        plan.place_band_row(items, rows_left, reach)
    rings.append(("p", "vss", 0.0, start, band_right, plan.y + margin - CLOCK_ROW_GAP))
    plan.y += margin + 2.0
    placed.update(names)

    # resistors over the substrate
    resistors = select(devices, RESISTOR_ROW)
    plan.place_row("resistors", resistors, margin)
    placed.update(device.name for device in resistors)
    plan.y += 3.0

    # NMOS of the core in a deep n-well: n-well ring on its edge, p+ ring inside
    nmos = select(devices, NMOS_ROW)
    deep_start = plan.y
    plan.y += 6.0
    plan.place_row("nmos", nmos, 6.0)
    deep_top = plan.y + 6.0 - CELL_GAP
    deep_right = plan.right + 6.0 - CELL_GAP
    rings.append(("p", "vss", 3.5, deep_start + 3.5, deep_right - 3.5, deep_top - 3.5))
    rings.append(("n", "vdd", 0.0, deep_start, deep_right, deep_top))
    placed.update(device.name for device in nmos)
    plan.y = deep_top + 5.0

    # Split the PMOS into two rows, the bias under the tail and the output switches, so that the
    # long tail mirror does not set the block's width.
    for index, names in enumerate(PMOS_ROWS):
        pmos = select(devices, names)
        plan.place_row(f"pmos{index + 1}", pmos, margin)
        placed.update(device.name for device in pmos)
        plan.y += 3.0

    # the pair sits at the right, next to the spines of its nets, with a reset switch on either side
    switches = select(devices, RESET_SWITCHES)
    plan.place_pair(devices, pair, plan.right - CELL_GAP, switches)
    placed.update(device.name for device in switches)

    missing = sorted(set(devices) - placed)
    if missing:
        raise LayoutError(f"the floorplan does not place {', '.join(missing)}")

    # nets that leave their row, and the ports, run on spines right of the rows
    rows_of = {}
    for row in plan.rows:
        for net in row.spans:
            rows_of.setdefault(net, set()).add(id(row))
    spine_nets = {net for net, rows in rows_of.items() if len(rows) > 1} | set(ports)
    spine_nets = (spine_nets | {ring[1] for ring in rings}) - set(columns)
    left = max(plan.right, max(ring[4] for ring in rings)) + 3.0
    spines = {net: Spine(net, left + index * PITCH) for index, net in enumerate(spine_order(spine_nets))}

    for row in plan.rows:
        draw.draw_tracks(canvas, row, spines | columns)
    for column in columns.values():
        canvas.box("met3", column.x - draw.DROP / 2, min(column.levels) - 0.3, column.x + draw.DROP / 2,
                   max(column.levels) + 0.3)

    for kind, net, x0, y0, x1, y1 in rings:
        draw_region_ring(canvas, kind, net, x0, y0, x1, y1, spines[net])
    canvas.box("dnwell", 0.2, deep_start + 0.2, deep_right - 0.2, deep_top - 0.2)

    labels = {}
    pins = {}
    for net, spine in spines.items():
        if not spine.levels:
            raise LayoutError(f"net {net} reaches its spine nowhere")
        low, high = min(spine.levels), max(spine.levels)
        if net in ports:
            high = max(high + 1.0, low + 1.0)
            labels[net] = (spine.x, high - 0.3)
            pins[net] = (spine.x - draw.DROP / 2, low - 0.3, spine.x + draw.DROP / 2, high + 0.3)
        canvas.box("met3", spine.x - draw.DROP / 2, low - 0.3, spine.x + draw.DROP / 2, high + 0.3)

    # move the block so that its lower left corner is the origin of its abstract
    box = core.bbox()
    dx, dy = -box.left / 1000, -box.bottom / 1000
    core.transform(db.Trans(-box.left, -box.bottom))
    for spine in spines.values():
        spine.x += dx
    labels = {net: (x + dx, y + dy) for net, (x, y) in labels.items()}
    pins = {net: db.Box(draw.nanometres(x0 + dx), draw.nanometres(y0 + dy), draw.nanometres(x1 + dx),
                        draw.nanometres(y1 + dy)) for net, (x0, y0, x1, y1) in pins.items()}
    for net, (x, y) in labels.items():
        canvas.label(net, x, y)
    # the level at which preamp joins mirror and loadgate, which both spines reach
    joint = max(min(spines[net].levels) for net in ("mirror", "loadgate"))
    return core, spines, labels, pins, joint + dy


def draw_region_ring(canvas, kind, net, x0, y0, x1, y1, spine):
    top = draw.ring(canvas, kind, x0, y0, x1, y1)
    if kind == "n":
        for piece in ((x0 - 1.0, y0 - 1.0, x1 + 1.0, y0 + 1.5), (x0 - 1.0, y1 - 1.5, x1 + 1.0, y1 + 1.0),
                      (x0 - 1.0, y0 - 1.0, x0 + 1.5, y1 + 1.0), (x1 - 1.5, y0 - 1.0, x1 + 1.0, y1 + 1.0)):
            canvas.box("nwell", *piece)
            canvas.box("hvi", *piece)
    anchor = draw.ring_bar(canvas, top, net, top[0] + 0.1, spine.x + 0.3)
    canvas.via2(spine.x, anchor.y)
    spine.levels.append(anchor.y)


def build(netlist_path, out_folder, work_folder, views_folder, magic="magic"):
    subcircuits = netlist.parse(netlist_path)
    for name in ("preamp", "preamp_core"):
        if name not in subcircuits:
            raise LayoutError(f"{netlist_path} has no subcircuit '{name}'")
    devices_list = netlist.flatten(subcircuits, "preamp_core")
    ports = subcircuits["preamp_core"].ports
    top_ports = subcircuits["preamp"].ports
    devices = {device.name: device for device in devices_list}
    for name in PAIR:
        if name not in devices:
            raise LayoutError(f"the netlist has no input pair device {name}")

    cells = {device.name: device_cell(device) for device in devices_list if device.name not in PAIR}
    pair = pair_cell(devices)
    distinct = sorted(set(cells.values()) | {pair}, key=lambda cell: cell.name)
    layout, geometries = draw.load_devices(distinct, work_folder, magic)

    core, spines, labels, pins, joint = build_core(layout, devices_list, ports, geometries, cells, pair)

    top = layout.create_cell("preamp")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    canvas = Canvas(layout, top)
    mirror, loadgate = sorted((spines["mirror"], spines["loadgate"]), key=lambda spine: spine.x)
    if abs(loadgate.x - mirror.x - PITCH) > 1e-6:
        raise LayoutError("the mirror and loadgate spines are not neighbours")
    canvas.box("met3", mirror.x - draw.DROP / 2, joint - 0.2, loadgate.x + draw.DROP / 2, joint + 0.2)
    for net in top_ports:
        if net not in labels:
            raise LayoutError(f"port {net} of preamp is not a port of preamp_core")
        canvas.label(net, *labels[net])

    return draw.write_views(layout, ((core, ports), (top, top_ports)), pins, out_folder, views_folder)


def layout_preamp(netlist_path, out_folder, work_folder, views_folder, magic="magic"):
    remove_outputs(out_folder, views_folder)
    return build(netlist_path, out_folder, work_folder, views_folder, magic=magic)
