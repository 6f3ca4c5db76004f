import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from tansel import netlist
from tansel.errors import TanselError

TOP = "preamp"
CORE = "preamp_core"
XSCHEM_VERSION = "3.4.7"
KIT_SYMBOLS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet_g5v0d10v5",
    "sky130_fd_pr__res_xhigh_po_0p35": "res_xhigh_po_0p35",
    "sky130_fd_pr__res_xhigh_po_0p69": "res_xhigh_po_0p69",
    "sky130_fd_pr__res_xhigh_po_1p41": "res_xhigh_po_1p41",
    "sky130_fd_pr__res_xhigh_po_2p85": "res_xhigh_po_2p85",
    "sky130_fd_pr__res_xhigh_po_5p73": "res_xhigh_po_5p73",
}
SUPPLIES = ("vdd", "vss")
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

COLUMN_PITCH = 240
ROW_GAP = 100
ROW_LENGTH = 8
PIN_PITCH = 40
BLOCK_HALF_WIDTH = 60
BLOCK_PIN_LENGTH = 20


class SchematicError(TanselError):
    pass


@dataclass
class Pin:
    name: str
    x: float
    y: float
    direction: str = "inout"


@dataclass
class Symbol:
    reference: str
    pins: list
    lvs_format: str = ""


@dataclass
class Part:
    name: str
    nets: list
    symbol: Symbol
    attributes: dict
    title: str = None


def kit_symbol_folder():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit = os.environ.get("PDK") or "sky130A"
    return Path(root) / kit / "libs.tech" / "xschem" / "sky130_fd_pr"


def read_symbol(path, reference):
    if not path.is_file():
        raise SchematicError(f"the PDK's xschem symbol {path} is missing")
    text = path.read_text(errors="replace")
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.MULTILINE):
        name = re.search(r"(?:^|\s)name=(\S+)", match.group(5))
        if name is None:
            raise SchematicError(f"{path}: a pin box has no name")
        direction = re.search(r"(?:^|\s)dir=(\S+)", match.group(5))
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        pins.append(Pin(name.group(1), (x1 + x2) / 2, (y1 + y2) / 2, direction.group(1) if direction else "inout"))
    if not pins:
        raise SchematicError(f"{path}: no pins found")
    lvs_format = re.search(r'^lvs_format="([^"]*)"', text, re.MULTILINE)
    return Symbol(reference, pins, lvs_format.group(1) if lvs_format else "")


def number_text(value):
    return f"{value:.10g}"


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attribute_text(attributes):
    words = []
    for key, value in attributes.items():
        value = str(value)
        if not value or re.search(r'[\s"\\]', value):
            value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
        words.append(f"{key}={value}")
    return escape(" ".join(words))


def header(generator):
    # xschem takes file_version from the first tokens and keeps the rest of the brace as free text,
    # so the first line ends with the generator and the brace closes on the next line
    generator = " ".join(str(generator).splitlines())
    return [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2 made by: {escape(generator)}", "}"]


def core_mapping(subcircuits, top=TOP, core=CORE):
    for name in (top, core or top):
        if name not in subcircuits:
            raise SchematicError(f"the netlist has no subcircuit '{name}'")

    # a cell without a wrapper draws its own devices under its own port names
    if core is None:
        return {port: port for port in subcircuits[top].ports}
    instances = [netlist.split_words(words) for words in subcircuits[top].lines]
    if len(instances) != 1 or instances[0][0][-1:] != [core]:
        raise SchematicError(f"subcircuit '{top}' must hold one instance of '{core}' and nothing else")
    positional, parameters = instances[0]
    if parameters:
        raise SchematicError(f"{top}: the '{core}' instance carries parameters, which a drawing cannot show")
    nets = positional[:-1]
    if len(nets) != len(subcircuits[core].ports):
        raise SchematicError(f"{top}: {len(nets)} nets for the {len(subcircuits[core].ports)} ports of {core}")
    return dict(zip(subcircuits[core].ports, nets))


def with_mult(symbol):
    # xschem writes the kit symbols' mult only as m, which leaves the kit's mismatch term at one finger
    if re.search(r"(?<!\S)mult=@mult(?!\S)", symbol.lvs_format):
        return symbol.lvs_format
    if not re.search(r"(?<!\S)m=@mult(?!\S)", symbol.lvs_format):
        raise SchematicError(f"{symbol.reference}: its lvs_format gives no m=@mult")
    return symbol.lvs_format + " mult=@mult"


def kit_part(name, model, nets, parameters, symbol):
    unknown = sorted(set(parameters) - {"w", "l", "m", "mult"})
    if unknown:
        raise SchematicError(f"{name}: cannot draw the parameter {', '.join(unknown)} of {model}")
    if len(nets) != len(symbol.pins):
        raise SchematicError(f"{name}: {len(nets)} nets for the {len(symbol.pins)} pins of {symbol.reference}")
    fingers = netlist.finger_count(parameters, name)
    if "l" not in parameters:
        raise SchematicError(f"{name}: {model} needs l")
    attributes = {"name": name, "spiceprefix": "", "model": KIT_SYMBOLS[model]}
    if model in netlist.MOS_MODELS:
        if "w" not in parameters:
            raise SchematicError(f"{name}: {model} needs w")
        attributes["W"] = number_text(netlist.number(parameters["w"], name))
        attributes["L"] = number_text(netlist.number(parameters["l"], name))
        attributes["nf"] = 1
        attributes["mult"] = fingers
    else:
        attributes["L"] = number_text(netlist.number(parameters["l"], name))
        attributes["mult"] = fingers

    # netlist with the symbol's lvs_format, whose line is the one the sizing simulated; the default
    # format adds the template's ad, as, pd, ps, nrd and nrs estimates, which the sized netlist leaves
    # at the model's defaults
    if symbol.lvs_format:
        attributes["format"] = with_mult(symbol)
    return attributes


def port_directions(subcircuits, cell):
    # directions only steer the drawing, so a cell that flatten cannot walk draws all pins as inout
    try:
        devices = netlist.flatten(subcircuits, cell)
    except netlist.NetlistError:
        devices = []
    terminals = {}
    driven = set()
    for device in devices:
        for terminal, net in device.nets.items():
            terminals.setdefault(net, set()).add(terminal)
        channel = (device.nets.get("d"), device.nets.get("s"))
        for first, second in (channel, channel[::-1]):
            if second in SUPPLIES:
                driven.add(first)
    directions = {}
    for port in subcircuits[cell].ports:
        reached = terminals.get(port, set())
        if not reached or reached & {"b", "body"}:
            directions[port] = "inout"
        elif reached == {"g"} or ("g" in reached and port not in driven):
            # a sense node reaches its reset switch's drain as well as the pair's gate
            directions[port] = "in"
        else:
            directions[port] = "out"
    return directions


def block_symbol(subcircuits, model):
    directions = port_directions(subcircuits, model)
    ports = subcircuits[model].ports
    left = [port for port in ports if directions[port] != "out"]
    right = [port for port in ports if directions[port] == "out"]
    pins = []
    for port in ports:
        side, row = (-1, left.index(port)) if port in left else (1, right.index(port))
        pins.append(Pin(port, side * (BLOCK_HALF_WIDTH + BLOCK_PIN_LENGTH), 20 * row, directions[port]))
    return Symbol(f"{model}.sym", pins)


def symbol_text(symbol, model, generator):
    rows = max(len([pin for pin in symbol.pins if pin.x < 0]), len([pin for pin in symbol.pins if pin.x > 0]))
    top, bottom = -20, 20 * rows
    lines = header(generator) + [
        "G {}",
        "K {type=subcircuit",
        f'format="@name @pinlist {model}"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}", "S {}", "E {}",
    ]
    left, right = -BLOCK_HALF_WIDTH, BLOCK_HALF_WIDTH
    for x1, y1, x2, y2 in ((left, top, right, top), (right, top, right, bottom),
                           (right, bottom, left, bottom), (left, bottom, left, top)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # pin order in the file is the order of @pinlist, so it follows the subcircuit's ports
    for pin in symbol.pins:
        side = 1 if pin.x > 0 else -1
        edge = side * BLOCK_HALF_WIDTH
        lines.append(f"B 5 {number_text(pin.x - 2.5)} {number_text(pin.y - 2.5)} {number_text(pin.x + 2.5)} "
                     f"{number_text(pin.y + 2.5)} {{name={pin.name} dir={pin.direction}}}")
        lines.append(f"L 4 {number_text(pin.x)} {number_text(pin.y)} {edge} {number_text(pin.y)} {{}}")
        flip = 1 if side > 0 else 0
        lines.append(f"T {{{escape(pin.name)}}} {edge - side * 5} {number_text(pin.y - 6)} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {number_text(bottom + 5)} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {top - 25} 0 0 0.3 0.3 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def group_titles(path, cell):
    titles = {}
    inside = False
    title = None
    in_comment = False
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = line.split()
            inside = len(words) > 1 and words[1] == cell
            title = None
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and line.startswith("*"):
            if not in_comment:
                title = line.lstrip("*").strip() or title
            in_comment = True
            continue
        elif inside and line and not line.startswith("+"):
            titles[line.split()[0]] = title
        in_comment = False
    return titles


def included_cells(path):
    includes = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".include":
            target = Path(path).parent / words[1].strip("'\"")
            includes.append((f"{words[0]} {words[1]}", set(netlist.parse(target))))
    return includes


def read_parts(netlist_path, subcircuits, top=TOP, core_name=CORE):
    mapping = core_mapping(subcircuits, top, core_name)
    drawn = core_name or top
    core = subcircuits[drawn]
    titles = group_titles(netlist_path, drawn)
    folder = kit_symbol_folder()
    kit_symbols = {}
    block_symbols = {}
    parts = []
    for words in core.lines:
        name = words[0]
        positional, parameters = netlist.split_words(words)
        if len(positional) < 2:
            raise SchematicError(f"{drawn}: cannot read the element '{' '.join(words)}'")
        model = positional[-1]
        nets = [mapping.get(net, net) for net in positional[:-1]]
        if model in KIT_SYMBOLS:
            if model not in kit_symbols:
                symbol_name = KIT_SYMBOLS[model]
                kit_symbols[model] = read_symbol(folder / f"{symbol_name}.sym", f"sky130_fd_pr/{symbol_name}.sym")
            symbol = kit_symbols[model]
            attributes = kit_part(name, model, nets, parameters, symbol)
        elif model in subcircuits and model not in (top, drawn):
            if parameters:
                raise SchematicError(f"{name}: the {model} instance carries parameters, which its block cannot show")
            if len(nets) != len(subcircuits[model].ports):
                raise SchematicError(f"{name}: {len(nets)} nets for the {len(subcircuits[model].ports)} "
                                     f"ports of {model}")
            if model not in block_symbols:
                block_symbols[model] = block_symbol(subcircuits, model)
            symbol = block_symbols[model]
            attributes = {"name": name}
        else:
            raise SchematicError(f"{name}: no xschem symbol for the model '{model}'")
        parts.append(Part(name, nets, symbol, attributes, titles.get(name)))

    # a net inside the core that shares a name with a different net of the wrapper would merge them
    internal = {net for words in core.lines for net in netlist.split_words(words)[0][:-1]} - set(core.ports)
    clashes = sorted(internal & set(mapping.values()))
    if clashes:
        raise SchematicError(f"{drawn}'s internal nets {', '.join(clashes)} clash with nets of {top}")
    return parts, block_symbols


def part_lines(part, x, y, label_numbers):
    lines = [f"C {{{part.symbol.reference}}} {number_text(x)} {number_text(y)} 0 0 "
             f"{{{attribute_text(part.attributes)}}}"]
    for pin, net in zip(part.symbol.pins, part.nets):
        flip = 1 if pin.x > 0 else 0
        attributes = {"name": f"l{next(label_numbers)}", "lab": net}
        lines.append(f"C {{devices/lab_pin.sym}} {number_text(x + pin.x)} {number_text(y + pin.y)} 0 {flip} "
                     f"{{{attribute_text(attributes)}}}")
    return lines


def schematic_text(subcircuits, parts, includes, generator, cell=TOP):
    lines = header(generator) + ["G {}", "K {}", "V {}", "S {}", "E {}"]
    label_numbers = itertools.count(1)

    # ports in the wrapper's order, which xschem keeps for the .subckt line
    directions = port_directions(subcircuits, cell)
    for index, port in enumerate(subcircuits[cell].ports):
        attributes = {"name": f"p{index + 1}", "lab": port}
        lines.append(f"C {{{PIN_SYMBOLS[directions[port]]}}} 0 {index * PIN_PITCH} 0 0 "
                     f"{{{attribute_text(attributes)}}}")

    x0 = 300
    y = 0
    for title, group in itertools.groupby(parts, key=lambda part: part.title):
        if title:
            lines.append(f"T {{{escape(title)}}} {x0} {number_text(y)} 0 0 0.4 0.4 {{}}")
        group = list(group)
        for start in range(0, len(group), ROW_LENGTH):
            row = group[start:start + ROW_LENGTH]
            top = min(pin.y for part in row for pin in part.symbol.pins)
            bottom = max(pin.y for part in row for pin in part.symbol.pins)
            centre = y + 50 - top
            for column, part in enumerate(row):
                lines += part_lines(part, x0 + 60 + column * COLUMN_PITCH, centre, label_numbers)
            y = centre + bottom + ROW_GAP

    # the blocks' subcircuits come from the netlist's own includes, placed after the cell's .ends
    if includes:
        value = "\n".join(includes)
        attributes = {"name": "s1", "only_toplevel": "false", "place": "end", "value": value}
        y = max(y, len(subcircuits[cell].ports) * PIN_PITCH) + 60
        lines.append(f"C {{devices/code_shown.sym}} 0 {number_text(y)} 0 0 "
                     f"{{{attribute_text(attributes)}}}")
    return "\n".join(lines) + "\n"


def block_includes(netlist_path, models):
    chosen = []
    found = set()
    for line, cells in included_cells(netlist_path):
        if cells & models:
            chosen.append(line)
            found |= cells
    missing = sorted(models - found)
    if missing:
        raise SchematicError(f"{', '.join(missing)} must come from an .include of {netlist_path} "
                             f"to be drawn as a block")
    return chosen


def write_schematic(netlist_path, out_folder, generator, top=TOP, core=CORE):
    subcircuits = netlist.parse(netlist_path)
    parts, block_symbols = read_parts(netlist_path, subcircuits, top, core)
    includes = block_includes(netlist_path, set(block_symbols))
    texts = {f"{model}.sym": symbol_text(symbol, model, generator) for model, symbol in block_symbols.items()}
    texts[f"{top}.sym"] = symbol_text(block_symbol(subcircuits, top), top, generator)
    texts[f"{top}.sch"] = schematic_text(subcircuits, parts, includes, generator, top)

    # rename the schematic last, so that it never refers to a symbol that is not yet in place
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    partials = {name: out / f".{name}.partial" for name in texts}
    try:
        for name, text in texts.items():
            partials[name].write_text(text)
        for name in texts:
            os.replace(partials[name], out / name)
    except BaseException:
        for path in partials.values():
            path.unlink(missing_ok=True)
        raise
    return [out / name for name in texts]
