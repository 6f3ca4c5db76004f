from pathlib import Path

import klayout.db as db

from tansel.layout.draw import LAYERS, LayoutError

ROUTING = (("li1", "li"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4"))
USES = {"vdd": "POWER", "vss": "GROUND"}


def microns(value):
    return f"{value / 1000:.3f}"


def rectangle(box):
    return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def write(layout, cell, ports, pins, path):
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LayoutError(f"cell {cell.name} does not start at the origin")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {microns(box.width())} BY {microns(box.height())} ;"]
    pin_region = db.Region()
    for net in ports:
        shape = pins[net]
        pin_region.insert(shape)
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USES.get(net, 'SIGNAL')} ;",
                  "    PORT", "      LAYER met3 ;", f"        {rectangle(shape)}", "    END", f"  END {net}"]
    lines.append("  OBS")
    for name, layer in ROUTING:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if layer == "met3":
            region -= pin_region
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for piece in region.decompose_trapezoids_to_region().each():
            lines.append(f"      {rectangle(piece.bbox())}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    Path(path).write_text("\n".join(lines) + "\n")
