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
    extractor.connect(layers["licon"], layers["diff"])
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


def check(path):
    layout = read(path)
    return deep_well_findings(layout) + pair_findings(layout)
