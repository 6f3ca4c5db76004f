import re
from dataclasses import dataclass, field

import klayout.db as db

from tansel import netlist
from tansel.layout import devices as generators
from tansel.layout import draw, remove_outputs
from tansel.layout.draw import CELL_GAP, DROP, Canvas, LayoutError, Row, Spine

CELLS = ("trimdac",)
SUPPLIES = ("vdd", "vss")

# The string runs across the middle with tree p above it, tree n mirrored below it and an end
# resistor at each end. A device whose name fits none of these is refused.
UNIT = re.compile(r"xru(\d+)$")
ENDS = ("xrbot", "xrtop")
SWITCH = re.compile(r"x([pn])(\d+)_(\d+)([np])$")
INVERTER = re.compile(r"xi([pn])(\d+)([np])$")
TREES = ("p", "n")

COLUMN = 4.8
LONGEST_END_STRIPE = 107.0
ROW_GAP = 0.6
SLOT_OFFSETS = (-0.375, 0.375)
ROWS = ("level 0, complement gates", "level 0, code gates", "upper levels, complement gates",
        "upper levels, code gates")


@dataclass
class Riser:
    net: str
    low: int
    high: int
    x: float = 0.0
    channels: set = field(default_factory=set)


@dataclass
class Tree:
    cell: object
    top: float
    risers: dict


def classify(devices):
    units, ends, switches, inverters = {}, {}, {}, {}
    for device in devices:
        unit = UNIT.match(device.name)
        switch = SWITCH.match(device.name)
        inverter = INVERTER.match(device.name)
        if unit and device.kind == "res":
            units[int(unit.group(1))] = device
        elif device.name in ENDS and device.kind == "res":
            ends[device.name] = device
        elif switch and device.kind == ("nfet" if switch.group(4) == "n" else "pfet"):
            tree, level, index, kind = switch.groups()
            switches[(tree, int(level), int(index), kind)] = device
        elif inverter and device.kind == ("nfet" if inverter.group(3) == "n" else "pfet"):
            tree, bit, kind = inverter.groups()
            inverters[(tree, int(bit), kind)] = device
        else:
            raise LayoutError(f"the floorplan does not place {device.name}")
    return units, ends, switches, inverters


def check_plan(units, ends, switches, inverters):
    count = len(units)
    bits = count.bit_length() - 1
    if count < 2 or 1 << bits != count or sorted(units) != list(range(count)):
        raise LayoutError(f"the string has {count} units, not a power of two numbered from xru0")
    for name in ENDS:
        if name not in ends:
            raise LayoutError(f"the floorplan places {name}, which the netlist does not have")
    lengths = {device.l for device in units.values()}
    if len(lengths) != 1 or len({device.model for device in units.values()}) != 1:
        raise LayoutError("the string's units differ in length or model")
    for tree in TREES:
        for level in range(bits):
            for index in range(count >> level):
                for kind in "np":
                    if (tree, level, index, kind) not in switches:
                        raise LayoutError(f"the floorplan places x{tree}{level}_{index}{kind}, "
                                          "which the netlist does not have")
        for bit in range(bits):
            for kind in "np":
                if (tree, bit, kind) not in inverters:
                    raise LayoutError(f"the floorplan places xi{tree}{bit}{kind}, which the netlist does not have")
    extra = [key for key in switches if key[1] >= bits or key[2] >= count >> key[1]]
    if extra:
        tree, level, index, kind = extra[0]
        raise LayoutError(f"the floorplan does not place x{tree}{level}_{index}{kind}")
    return bits


def string_taps(units):
    # tap k is the lower end of unit k, and the string's top the upper end of the last unit
    taps = [units[index].nets["b"] for index in range(len(units))]
    for index in range(len(units) - 1):
        if units[index].nets["a"] != taps[index + 1]:
            raise LayoutError(f"xru{index} and xru{index + 1} do not share a tap")
    return taps, units[len(units) - 1].nets["a"]


def tree_column(level, index):
    if level == 0:
        return index
    return (2 * index + 1) * (1 << (level - 1)) - 1


def gate_rows(first, second, ports, row):
    # the switch driven by a code port goes in the upper row, so that each channel carries half the gate lines
    if first.nets["g"] in ports and second.nets["g"] not in ports:
        first, second = second, first
    return [(first, row), (second, row + 1)]


def tree_places(tree, bits, switches, inverters, ports):
    count = 1 << bits
    places = []
    for index in range(count):
        pair = gate_rows(switches[(tree, 0, index, "n")], switches[(tree, 0, index, "p")], ports, 0)
        places += [(device, row, index) for device, row in pair]
    for level in range(1, bits):
        for index in range(count >> level):
            column = tree_column(level, index)
            pair = gate_rows(switches[(tree, level, index, "n")], switches[(tree, level, index, "p")], ports, 2)
            places += [(device, row, column) for device, row in pair]

    # inverters take the columns that the switches leave free within the string's width
    upper = {column for _, row, column in places if row >= 2}
    free = [(0, column) for column in range(count, count + 2)]
    free += [(2, column) for column in range(count + 2) if column not in upper]
    free += [(2, count + 2 + index) for index in range(bits)]
    for bit, (row, column) in zip(range(bits), free):
        places.append((inverters[(tree, bit, "n")], row, column))
        places.append((inverters[(tree, bit, "p")], row + 1, column))
    return places


def slot_x(gutter, slot):
    return draw.snap((gutter + 0.5) * COLUMN + SLOT_OFFSETS[slot])


def plan_risers(places, taps, ports, columns):
    channels = {}
    xs = {}
    for device, row, column in places:
        for net in device.nets.values():
            channels.setdefault(net, set()).add(row)
            xs.setdefault(net, {}).setdefault(row, []).append(column * COLUMN)
    top = len(ROWS)
    risers = {}
    for net, rows in channels.items():
        if net in SUPPLIES:
            continue
        if net in taps:
            risers[net] = Riser(net, -1, max(rows))
        elif net in ports:
            risers[net] = Riser(net, min(rows), top)
        elif len(rows) > 1:
            risers[net] = Riser(net, min(rows), max(rows))
        else:
            continue
        risers[net].channels = rows

    # the taps' risers stand where the string's joints are, the others as near their devices as a slot allows
    occupied = {}
    for index, net in enumerate(taps):
        if net in risers:
            risers[net].x = slot_x(index, 0)
            occupied.setdefault((index, 0), []).append((risers[net].low, risers[net].high))
    slots = [(gutter, slot) for gutter in range(-1, columns) for slot in (0, 1)]
    others = sorted((riser for riser in risers.values() if riser.net not in taps),
                    key=lambda riser: (riser.low - riser.high, riser.net))
    for riser in others:
        spans = [(min(places), max(places)) for places in xs[riser.net].values()]
        middle = sum(low + high for low, high in spans) / len(spans) / 2

        # a riser outside a channel's devices lengthens that channel's track
        def cost(place):
            x = slot_x(*place)
            return (sum(max(0.0, low - x, x - high) for low, high in spans), abs(x - middle), place)

        for gutter, slot in sorted(slots, key=cost):
            taken = occupied.get((gutter, slot), [])
            if all(riser.high < low or riser.low > high for low, high in taken):
                riser.x = slot_x(gutter, slot)
                occupied.setdefault((gutter, slot), []).append((riser.low, riser.high))
                break
        else:
            raise LayoutError(f"no riser slot is left for net {riser.net}")
    return risers


def build_tree(layout, name, places, taps, ports, geometries, cells, spines):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    columns = max(column for _, _, column in places) + 1
    risers = plan_risers(places, taps, ports, columns)
    local = {net: Spine(net, spine.x) for net, spine in spines.items()}
    tracks = []
    y = 0.0
    for row_index, row_name in enumerate(ROWS):
        row = Row(row_name)
        row.top = y
        wells = {}
        for device, row_of, column in places:
            if row_of != row_index:
                continue
            geometry = geometries[cells[device.name].name]
            origin_x = draw.snap(column * COLUMN - (geometry.bbox[0] + geometry.bbox[2]) / 2)
            origin_y = draw.snap(y - geometry.bbox[1])
            cell.insert(db.CellInstArray(layout.cell(geometry.name).cell_index(),
                                         db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
            anchors = draw.wire_mos(canvas, geometry, origin_x, origin_y, device.nets)
            row.drops += draw.allocate_drops(anchors, device.name)
            row.top = max(row.top, origin_y + geometry.bbox[3])
            if device.kind == "pfet":
                wells[column] = draw.shift(geometry.bbox, origin_x, origin_y)

        # neighbouring pfets share one n-well, because two wells must stand 2 um apart
        for column, left in wells.items():
            right = wells.get(column + 1)
            if right is not None:
                for layer in ("nwell", "hvi"):
                    canvas.box(layer, left[2], min(left[1], right[1]), right[0], max(left[3], right[3]))
        here = {net: [riser.x] for net, riser in risers.items() if row_index in riser.channels}
        reach = {net: spine.x for net, spine in local.items()}
        channel_top = draw.pack_row(canvas, row, row.top, here, reach)
        draw.draw_tracks(canvas, row, local)
        tracks.append(row.tracks)
        y = channel_top + ROW_GAP
    top = y

    for riser in risers.values():
        levels = [tracks[row][riser.net] for row in riser.channels]
        low = 0.0 if riser.low < 0 else min(levels) - 0.2
        high = top if riser.high >= len(ROWS) else max(levels) + 0.2
        canvas.box("met3", riser.x - DROP / 2, low, riser.x + DROP / 2, high)
        for level in levels:
            canvas.via3(riser.x, level)
    return Tree(cell, top, risers)


def joint(canvas, x, y):
    canvas.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
    canvas.via1(x, y)
    canvas.box("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    canvas.via2(x, y)


def draw_string(layout, canvas, geometry, count, vss_spines):
    pads = {}
    for column in range(count + 2):
        x = column * COLUMN
        origin_x = draw.snap(x - (geometry.bbox[0] + geometry.bbox[2]) / 2)
        canvas.cell.insert(db.CellInstArray(layout.cell(geometry.name).cell_index(),
                                            db.Trans(round(origin_x * 1000), 0)))
        top = draw.shift(geometry.top_pads[0], origin_x, 0)
        bottom = draw.shift(geometry.bottom_pads[0], origin_x, 0)
        pads[column] = {"top": top, "bottom": bottom}
        draw.ring_bar(canvas, draw.shift(geometry.ring_top, origin_x, 0), "vss",
                      vss_spines[0] - 0.3, vss_spines[1] + 0.3)
    ring_y = (geometry.ring_top[1] + geometry.ring_top[3]) / 2
    for x in vss_spines:
        canvas.via2(x, ring_y)

    # Unit k stands in column k + 1, between the dummies. Tap k joins units k - 1 and k at gutter k,
    # at the bottom for even k and at the top for odd k.
    joints = {}
    for gutter in range(count + 1):
        side = "bottom" if gutter % 2 == 0 else "top"
        first, second = pads[gutter][side], pads[gutter + 1][side]
        canvas.box("met1", first[0], first[1], second[2], first[3])
        y = draw.snap((first[1] + first[3]) / 2)
        x = slot_x(gutter, 0)
        joint(canvas, x, y)
        joints[gutter] = (x, y)

    # each dummy's free end is tied to the joint beside it, so that the dummy carries no current
    for column, gutter in ((0, 0), (count + 1, count)):
        pad = pads[column]["top"]
        x = slot_x(gutter, 0)
        y = draw.snap((pad[1] + pad[3]) / 2)
        canvas.box("met1", min(pad[0], x - 0.145), y - 0.175, max(pad[2], x + 0.145), y + 0.175)
        joint(canvas, x, y)
    return joints


def wire_end(canvas, geometry, origin_x, origin_y, device, supply_spine, body_spine, riser_x, level):
    nets = device.nets
    anchors = draw.wire_resistor(canvas, geometry, origin_x, origin_y, nets)
    body, first, second = anchors
    for anchor, spine in ((body, body_spine), (first if nets["a"] in SUPPLIES else second, supply_spine)):
        x0, x1 = sorted((spine, anchor.x0 if spine < anchor.x0 else anchor.x1))
        canvas.box("met2", x0 - 0.2, anchor.y - draw.BAR / 2, x1 + 0.2, anchor.y + draw.BAR / 2)
        canvas.via2(spine, anchor.y)
    signal = second if nets["a"] in SUPPLIES else first
    x = draw.snap((signal.x0 + signal.x1) / 2)
    canvas.via2(x, signal.y)
    canvas.box("met3", x - DROP / 2, min(level, signal.y) - 0.2, x + DROP / 2, max(level, signal.y) + 0.2)
    canvas.via3(x, level)
    canvas.via3(riser_x, level)
    canvas.box("met4", min(x, riser_x) - 0.2, level - DROP / 2, max(x, riser_x) + 0.2, level + DROP / 2)


def build(netlist_path, out_folder, work_folder, views_folder, magic="magic"):
    subcircuits = netlist.parse(netlist_path)
    if "trimdac" not in subcircuits:
        raise LayoutError(f"{netlist_path} has no subcircuit 'trimdac'")
    devices_list = netlist.flatten(subcircuits, "trimdac")
    ports = subcircuits["trimdac"].ports
    units, ends, switches, inverters = classify(devices_list)
    bits = check_plan(units, ends, switches, inverters)
    taps, top_net = string_taps(units)
    for supply in SUPPLIES:
        if supply not in ports:
            raise LayoutError(f"the trim DAC has no port {supply}")

    unit = units[0]
    cells = {device.name: generators.mos_cell(device.kind, device.w, device.l, device.fingers)
             for device in list(switches.values()) + list(inverters.values())}
    unit_cell = generators.resistor_cell(unit.model, unit.l)
    if unit_cell.count != 1:
        raise LayoutError(f"a unit of {unit.l} um does not fit in one stripe")
    end_cells = {name: generators.resistor_cell(device.model, device.l, LONGEST_END_STRIPE)
                 for name, device in ends.items()}
    distinct = sorted(set(cells.values()) | {unit_cell} | set(end_cells.values()), key=lambda cell: cell.name)
    layout, geometries = draw.load_devices(distinct, work_folder, magic)

    count = len(units)
    places = {tree: tree_places(tree, bits, switches, inverters, ports) for tree in TREES}
    columns = max(column for _, _, column in places["p"]) + 1
    vss_left = -COLUMN
    vdd_right = max(columns, count + 2) * COLUMN
    vss_right = vdd_right + 1.5
    spines = {"vss": Spine("vss", vss_left), "vdd": Spine("vdd", vdd_right)}

    top = layout.create_cell("trimdac")
    canvas = Canvas(layout, top)
    unit_geometry = geometries[unit_cell.name]
    joints = draw_string(layout, canvas, unit_geometry, count, (vss_left, vss_right))

    # tree p above the string, tree n below it, drawn alike and mirrored
    offset = draw.snap(max(unit_geometry.bbox[3], -unit_geometry.bbox[1]) + CELL_GAP)
    trees = {}
    for tree, sign in (("p", 1), ("n", -1)):
        trees[tree] = build_tree(layout, f"trimdac_tree{tree}", places[tree], taps, ports, geometries, cells, spines)
        mirror = db.Trans.R0 if sign > 0 else db.Trans.M0
        top.insert(db.CellInstArray(trees[tree].cell.cell_index(), db.Trans(mirror, 0, sign * round(offset * 1000))))
    half = offset + max(tree.top for tree in trees.values())

    # tap risers cross the string so that each tap reaches both trees alike
    for gutter, net in enumerate(taps):
        x, _ = joints[gutter]
        if any(net in tree.risers for tree in trees.values()):
            canvas.box("met3", x - DROP / 2, -offset - 0.2, x + DROP / 2, offset + 0.2)
    top_x = joints[count][0]
    canvas.box("met3", top_x - DROP / 2, -offset + CELL_GAP - 0.5, top_x + DROP / 2, offset - CELL_GAP + 0.5)

    # end resistors beyond the dummies, centred on the string
    level = 0.0
    for name, device in ends.items():
        geometry = geometries[end_cells[name].name]
        origin_y = draw.snap(-(geometry.bbox[1] + geometry.bbox[3]) / 2)
        ends_nets = {device.nets["a"], device.nets["b"]}
        if ends_nets == {taps[0], "vss"}:
            origin_x = draw.snap(vss_left - 0.2 - CELL_GAP - geometry.bbox[2])
            supply, body, riser = vss_left, vss_left, joints[0][0]
        elif ends_nets == {top_net, "vdd"}:
            origin_x = draw.snap(vss_right + 0.2 + CELL_GAP - geometry.bbox[0])
            supply, body, riser = vdd_right, vss_right, top_x
        else:
            raise LayoutError(f"{name} joins neither tap0 to vss nor the string's top to vdd")
        if device.nets["body"] != "vss":
            raise LayoutError(f"the body of {name} is not vss")
        top.insert(db.CellInstArray(layout.cell(geometry.name).cell_index(),
                                    db.Trans(round(origin_x * 1000), round(origin_y * 1000))))
        wire_end(canvas, geometry, origin_x, origin_y, device, supply, body, riser, level)
        half = max(half, origin_y + geometry.bbox[3])

    # supply spines over the full height
    for x in (vss_left, vss_right, vdd_right):
        canvas.box("met3", x - DROP / 2, -half, x + DROP / 2, half)

    # tree p's ports at the top edge, tree n's at the bottom edge, the supplies on their spines
    labels = {}
    pins = {}
    for tree, sign in (("p", 1), ("n", -1)):
        edge = offset + trees[tree].top
        for net, riser in trees[tree].risers.items():
            if net not in ports:
                continue
            y0, y1 = sorted((sign * (edge - 2.0), sign * edge))
            labels[net] = (riser.x, sign * (edge - 0.5))
            pins[net] = (riser.x - DROP / 2, y0, riser.x + DROP / 2, y1)
    for net, x in (("vss", vss_left), ("vdd", vdd_right)):
        labels[net] = (x, half - 0.5)
        pins[net] = (x - DROP / 2, -half, x + DROP / 2, half)
    missing = [net for net in ports if net not in labels]
    if missing:
        raise LayoutError(f"the floorplan gives no pin to {', '.join(missing)}")

    box = top.bbox()
    dx, dy = -box.left / 1000, -box.bottom / 1000
    top.transform(db.Trans(-box.left, -box.bottom))
    canvas = Canvas(layout, top)
    for net, (x, y) in labels.items():
        canvas.label(net, x + dx, y + dy)
    pins = {net: db.Box(draw.nanometres(x0 + dx), draw.nanometres(y0 + dy), draw.nanometres(x1 + dx),
                        draw.nanometres(y1 + dy)) for net, (x0, y0, x1, y1) in pins.items()}
    return draw.write_views(layout, [(top, ports)], pins, out_folder, views_folder)


def layout_trimdac(netlist_path, out_folder, work_folder, views_folder, magic="magic"):
    remove_outputs(out_folder, views_folder, CELLS)
    return build(netlist_path, out_folder, work_folder, views_folder, magic=magic)
