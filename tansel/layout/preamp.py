
import klayout.db as db

from tansel import netlist
from tansel.layout import devices as generators
from tansel.layout import remove_outputs
from tansel.layout import draw
from tansel.layout.draw import CELL_GAP, PITCH, Canvas, LayoutError, Row, Spine

PAIR = ("xm1", "xm2")
PAIR_ROWS = ("ABBA", "BAAB")

# floorplan, bottom to top; devices not named here are refused
CLOCK_BAND = ("xclock.", "xdpu", "xdpd", "xdnu", "xdnd")
RESISTOR_ROW = ("xrb", "xrr", "xrdh", "xrdl", "xrsn", "xrcn", "xrln", "xrlp", "xrcp", "xrsp")
NMOS_ROW = ("xna", "xnb", "xnc", "xnr", "xsn", "xss",
            "xo1n", "xo3n", "xlfn", "xlfp", "xo2n", "xo4n", "xlcn", "xmd", "xlcp", "xcref")
PMOS_ROW = ("xsp", "xpd", "xpr", "xpa", "xpb", "xo1p", "xo3p", "xt", "xo2p", "xo4p", "xct", "xcs", "xcr")
ROW_WIDTH = 110.0

# Keep the amplifier's outputs and inputs in a symmetric group between supplies, and the
# clock and drive nets apart from them, on spines and in every channel, so that their
# couplings into an and ap match.
SENSITIVE = ("an", "inp", "tail", "inn", "ap")
OUTPUTS = ("outp", "outn")
CLOCKS = ("clk", "ph1", "ph1b", "ph2", "ph2b", "drvp", "drvn")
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


def split_rows(items, widths, limit):
    rows = [[]]
    used = 0.0
    for item in items:
        width = widths[item.name] + CELL_GAP
        if rows[-1] and used + width > limit:
            rows.append([])
            used = 0.0
        rows[-1].append(item)
        used += width
    return rows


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

    def finish_row(self, row):
        channel_top = draw.route_row(self.canvas, row, row.top + CELL_GAP / 2, track_order)
        self.rows.append(row)
        self.y = channel_top + CELL_GAP

    def place_pair(self, devices, cell, left):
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
        origin_x = draw.snap(left - geometry.bbox[0])
        anchors = []
        for index, pattern in enumerate(PAIR_ROWS):
            origin_y = draw.snap(self.y - geometry.bbox[1]) + index * step
            self.canvas.cell.insert(db.CellInstArray(
                self.layout.cell(cell.name).cell_index(),
                db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
            anchors += draw.wire_pair_row(self.canvas, geometry, origin_x, origin_y, pattern, gates, drains, tail)
        top_ring = draw.shift(ring, origin_x, origin_y)
        anchors.append(draw.ring_bar(self.canvas, top_ring, tail, *draw.bar_span(geometry, origin_x)))
        row.top = origin_y + geometry.bbox[3]
        row.drops = draw.allocate_drops(anchors, "input pair")
        self.right = max(self.right, left + geometry.width)
        self.finish_row(row)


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

    # clock generator and bridge drive chopper behind their own tap ring
    clock = select(devices, CLOCK_BAND)
    start = plan.y
    plan.y += margin
    for items in split_rows(clock, widths, ROW_WIDTH):
        plan.place_row("clock", items, margin)
    rings.append(("p", "vss", 0.0, start, plan.right + margin - CELL_GAP, plan.y + margin - CELL_GAP))
    plan.y += margin + 2.0
    placed.update(device.name for device in clock)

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

    pmos = select(devices, PMOS_ROW)
    plan.place_row("pmos", pmos, margin)
    placed.update(device.name for device in pmos)
    plan.y += 3.0

    # the pair sits at the right, next to the spines of its nets
    plan.place_pair(devices, pair, plan.right - CELL_GAP - geometries[pair.name].width)

    missing = sorted(set(devices) - placed)
    if missing:
        raise LayoutError(f"the floorplan does not place {', '.join(missing)}")

    # nets that leave their row, and the ports, run on spines right of the rows
    rows_of = {}
    for row in plan.rows:
        for net in row.spans:
            rows_of.setdefault(net, set()).add(id(row))
    spine_nets = {net for net, rows in rows_of.items() if len(rows) > 1} | set(ports)
    spine_nets |= {ring[1] for ring in rings}
    left = max(plan.right, max(ring[4] for ring in rings)) + 3.0
    spines = {net: Spine(net, left + index * PITCH) for index, net in enumerate(spine_order(spine_nets))}

    for row in plan.rows:
        draw.draw_tracks(canvas, row, spines)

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
