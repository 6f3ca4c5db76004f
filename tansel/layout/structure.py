from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tansel.layout.draw import LAYERS, LayoutError

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
CENTROID_TOLERANCE = 0.1


@dataclass
class Finding:
    name: str
    passed: bool
    detail: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path} as a layout: {error}") from None
    if len(layout.top_cells()) != 1:
        raise LayoutError(f"{path} holds {len(layout.top_cells())} top cells instead of one")
    return layout


def region(layout, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def deep_well_findings(layout):
    deep = region(layout, "dnwell")
    if deep.is_empty():
        return [Finding("deep n-well", False, "no deep n-well")]
    findings = [Finding("deep n-well", True, f"{deep.count()} deep n-well")]

    # one closed p+ ring inside the deep n-well must enclose every n+ diffusion there
    inside = region(layout, "tap") & region(layout, "psdm") & deep
    ndiff = region(layout, "diff") & region(layout, "nsdm") & deep
    if ndiff.is_empty():
        return findings + [Finding("p+ ring", False, "no n+ diffusion inside the deep n-well")]
    for polygon in inside.each():
        if polygon.holes() == 0:
            continue
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (ndiff - hole).is_empty():
                box = hole.bbox()
                return findings + [Finding("p+ ring", True, f"closed ring around {box.width() / 1000:.1f} "
                                                               f"by {box.height() / 1000:.1f} um")]
    return findings + [Finding("p+ ring", False, "no closed p+ ring inside the deep n-well encloses all its "
                                                 "n+ diffusion")]


def extract(layout):
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS + ("diff", "tap"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        layers[name] = extractor.make_polygon_layer(index, name)
    labels = extractor.make_text_layer(layout.layer(*LAYERS["met3.label"]), "labels")
    chain = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
    for name in chain:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])

    # diffusion conducts beside its gates, never under them
    layers["sides"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sides"], "sides")
    extractor.connect(layers["sides"])
    extractor.connect(layers["licon"], layers["sides"])
    extractor.connect(layers["licon"], layers["tap"])
    extractor.connect(layers["met3"], labels)
    extractor.extract_netlist()
    return extractor, layers


def gates_of(extractor, layers, net_name, diffusion):
    circuit = extractor.netlist().circuit_by_name(extractor.internal_layout().top_cell().name)
    net = circuit.net_by_name(net_name) if circuit else None
    if net is None:
        return None
    poly = extractor.shapes_of_net(net, layers["poly"], True)
    return (poly & diffusion).merged()


def centroid(gates):
    area = 0
    x = y = 0.0
    for polygon in gates.each():
        box = polygon.bbox()
        piece = polygon.area()
        area += piece
        x += piece * box.center().x
        y += piece * box.center().y
    return x / area / 1000, y / area / 1000


def pair_findings(layout, first="inp", second="inn"):
    extractor, layers = extract(layout)
    diffusion = region(layout, "diff") & region(layout, "psdm")
    a = gates_of(extractor, layers, first, diffusion)
    b = gates_of(extractor, layers, second, diffusion)
    if a is None or b is None or a.is_empty() or b.is_empty():
        return [Finding("common centroid", False, f"no gates found on {first} and {second}")]
    ax, ay = centroid(a)
    bx, by = centroid(b)
    distance = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
    findings = [Finding("common centroid", distance <= CENTROID_TOLERANCE,
                        f"centroids of {first} and {second} {distance:.3f} um apart "
                        f"(at most {CENTROID_TOLERANCE} um)")]

    # every diffusion row of the pair ends in a gate on neither input
    rows = diffusion.interacting(a | b)
    gates = (region(layout, "poly") & rows).merged()
    missing = 0
    for row in rows.each():
        ends = sorted((gate for gate in gates.each() if row.bbox().overlaps(gate.bbox())),
                      key=lambda gate: gate.bbox().center().x)
        for end in (ends[0], ends[-1]) if ends else ():
            piece = db.Region(end)
            if not (piece & a).is_empty() or not (piece & b).is_empty():
                missing += 1
    findings.append(Finding("dummies", missing == 0 and rows.count() > 0,
                            f"{rows.count()} rows, {missing} row ends without a dummy gate"))
    return findings


def reset_findings(layout, inputs=("inp", "inn"), bias="vcm"):
    extractor, layers = extract(layout)
    circuit = extractor.netlist().circuit_by_name(extractor.internal_layout().top_cell().name)
    nets = {name: circuit.net_by_name(name) if circuit else None for name in inputs + (bias,)}
    unnamed = [name for name, net in nets.items() if net is None]
    if unnamed:
        return [Finding("reset switches", False, f"no net labelled {' or '.join(unnamed)}")]

    diffusion = region(layout, "diff") & region(layout, "psdm")
    poly = region(layout, "poly")
    wells = region(layout, "nwell")
    pair = db.Region()
    for name in inputs:
        pair += gates_of(extractor, layers, name, diffusion)
    if pair.is_empty():
        return [Finding("reset switches", False, f"no gates found on {' and '.join(inputs)}")]
    pair_wells = wells.interacting(pair)

    # a switch is a gate with one side on an input and the other on the bias
    sides = (diffusion - poly).merged()
    on_net = {name: extractor.shapes_of_net(net, layers["sides"], True) for name, net in nets.items()}
    switches = {name: [] for name in inputs}
    for gate in (poly & diffusion).merged().each():
        piece = db.Region(gate)
        names = []
        for side in sides.interacting(piece).each():
            found = [name for name, shapes in on_net.items() if not shapes.interacting(db.Region(side)).is_empty()]
            names.append(found[0] if len(found) == 1 else None)
        for name in inputs:
            if len(names) == 2 and set(names) == {name, bias}:
                switches[name].append(piece)

    problems = []
    for name in inputs:
        if not switches[name]:
            problems.append(f"no switch from {name} to {bias}")
        for piece in switches[name]:
            well = wells.interacting(piece)
            if well.is_empty():
                problems.append(f"the switch from {name} to {bias} lies in no n-well")
            elif not (well & pair_wells).is_empty():
                problems.append(f"the switch from {name} to {bias} lies in the input pair's n-well")
    if problems:
        return [Finding("reset switches", False, ", ".join(problems))]
    return [Finding("reset switches", True, f"a switch from each of {' and '.join(inputs)} to {bias}, "
                                            "each in an n-well apart from the input pair's")]


def check(path):
    layout = read(path)
    return deep_well_findings(layout) + pair_findings(layout) + reset_findings(layout)


def resistor_heads(layout):
    # flat, so that every head's net is a net of the top cell
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS + ("polyres",):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        layers[name] = extractor.make_polygon_layer(index, name)
    heads = layers["poly"] - layers["polyres"]
    extractor.register(heads, "heads")
    chain = [heads] + [layers[name] for name in CONDUCTORS[1:]]
    for layer in chain:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, heads


def string_rows(layout):
    # Order rows of one length by position, so that the order never follows the drawing order.
    rows = {}
    for polygon in region(layout, "polyres").each():
        box = polygon.bbox()
        rows.setdefault((box.width(), box.height(), box.bottom), []).append(box)
    rows = [sorted(row, key=lambda box: box.left) for row in rows.values()]
    return sorted(rows, key=lambda row: (-len(row), row[0].bottom, row[0].left, row[0].width(), row[0].height()))


def string_row(layout):
    rows = string_rows(layout)
    return rows[0] if rows else []


def describe_row(row):
    return (f"{len(row)} of {row[0].width() / 1000:g} by {row[0].height() / 1000:g} um at "
            f"({row[0].left / 1000:g}, {row[0].bottom / 1000:g}) um")


def string_findings(layout):
    rows = string_rows(layout)
    row = rows[0] if rows else []
    if len(row) < 3:
        return [Finding("string", False, f"no row of at least three equal resistors ({len(row)} found)")]

    # two rows of one length leave the string unknown, so the check must not pick one by the drawing order
    tied = [other for other in rows if len(other) == len(row)]
    if len(tied) > 1:
        return [Finding("string", False, f"{len(tied)} rows of equal resistors tie for the string: "
                                         f"{'; '.join(describe_row(other) for other in tied)}")]
    extractor, heads = resistor_heads(layout)

    def net_at(x, y):
        net = extractor.probe_net(heads, db.Point(x, y))
        return net.cluster_id if net is not None else None

    ends = []
    for box in row:
        x = box.center().x
        ends.append((net_at(x, box.top + 300), net_at(x, box.bottom - 300)))
    pitches = {right.left - left.left for left, right in zip(row, row[1:])}
    findings = [Finding("string", len(pitches) == 1 and all(None not in pair for pair in ends),
                        f"{len(row)} resistors of {row[0].width() / 1000:g} by {row[0].height() / 1000:g} um "
                        f"in one row at pitches of {', '.join(f'{pitch / 1000:g}' for pitch in sorted(pitches))} um")]

    # a dummy carries no current, so its two ends lie on one net
    tied = [first == second and first is not None for first, second in ends]
    missing = [side for side, index in (("left", 0), ("right", -1)) if not tied[index]]
    findings.append(Finding("dummies", not missing and len(pitches) == 1,
                            f"no tied dummy at the {' and '.join(missing)} end" if missing
                            else "a tied dummy at each end of the string"))

    # the units between the dummies form one chain, each joined to the next one in the row
    units = ends[1:-1] if not missing else [pair for pair, dummy in zip(ends, tied) if not dummy]
    broken = []
    for index, (left, right) in enumerate(zip(units, units[1:])):
        shared = set(left) & set(right)
        if len(shared) != 1 or left[0] == left[1]:
            broken.append(index)
    nets = [net for pair in units for net in pair]
    repeated = len(set(nets)) != len(units) + 1
    findings.append(Finding("string order", not broken and not repeated and bool(units),
                            f"{len(units)} units in string order" if not broken and not repeated
                            else f"{len(units)} units, the chain broken after unit "
                                 f"{', '.join(str(index) for index in broken) or 'none'}"
                                 f"{' with a tap shared by units apart' if repeated else ''}"))
    return findings


def check_trimdac(path):
    return string_findings(read(path))
