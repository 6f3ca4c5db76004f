import re
from dataclasses import dataclass, field
from pathlib import Path

from tansel.errors import TanselError

MOS_MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}
RESISTOR_MODELS = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}


class NetlistError(TanselError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float = 0.0
    l: float = 0.0
    fingers: int = 1
    mult: int = 1

    @property
    def kind(self):
        return MOS_MODELS.get(self.model, "res")


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        if line.lower().startswith(".include"):
            included = path.parent / line.split()[1].strip("'\"")
            lines.extend(read_lines(included))
            continue
        lines.append(line.strip())
    return lines


def parse(path):
    subcircuits = {}
    current = None
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{path}: '{line}' lies outside any subcircuit")
        else:
            current.lines.append(words)
    return subcircuits


def number(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|p|m)?", text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, None: 1.0}[match.group(2)]
    try:
        return float(match.group(1)) * scale
    except ValueError:
        raise NetlistError(f"{where}: cannot read the value '{text}'") from None


def split_words(words):
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(word)
    return positional, parameters


def whole_count(parameters, key, where):
    text = parameters.get(key, "1")
    count = number(text, where)
    if count != int(count) or count < 1:
        raise NetlistError(f"{where}: {key}={text} is not a finger count")
    return int(count)


def finger_count(parameters, where):
    # refuse m without mult, because the kit divides its mismatch by sqrt(l*w*mult) and would
    # draw one finger's mismatch for all m fingers (design review R16)
    fingers = whole_count(parameters, "m", where)
    if "mult" in parameters:
        mult = whole_count(parameters, "mult", where)
        if mult != fingers:
            raise NetlistError(f"{where}: mult={parameters['mult']} differs from m={parameters.get('m', '1')}, "
                               f"and the kit scales its mismatch by mult")
    elif fingers > 1:
        raise NetlistError(f"{where}: m={parameters['m']} without mult={fingers}, so the kit would draw one "
                           f"finger's mismatch for all {fingers} fingers")
    return fingers


def flatten(subcircuits, top):
    if top not in subcircuits:
        raise NetlistError(f"the netlist has no subcircuit '{top}'")
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit '{name}' instantiates itself")
        for words in subcircuits[name].lines:
            instance = words[0]
            if not instance.lower().startswith("x"):
                raise NetlistError(f"{name}: element '{instance}' is not a subcircuit instance")
            positional, parameters = split_words(words)
            model, terminals = positional[-1], positional[:-1]
            nets = [mapping.get(net, prefix + net) for net in terminals]
            path = prefix + instance
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a MOSFET needs four nets")
                fingers = finger_count(parameters, path)
                devices.append(Device(path, model, dict(zip("dgsb", nets)),
                                      number(parameters.get("w", ""), path),
                                      number(parameters.get("l", ""), path), fingers,
                                      whole_count(parameters, "mult", path)))
            elif model in RESISTOR_MODELS:
                if len(nets) != 3:
                    raise NetlistError(f"{path}: a resistor needs three nets")
                devices.append(Device(path, model, dict(zip(("a", "b", "body"), nets)),
                                      RESISTOR_MODELS[model], number(parameters.get("l", ""), path)))
            elif model in subcircuits:
                ports = subcircuits[model].ports
                if len(ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                walk(model, path + ".", dict(zip(ports, nets)), depth + 1)
            else:
                raise NetlistError(f"{path}: no layout generator for '{model}'")

    walk(top, "", {port: port for port in subcircuits[top].ports}, 0)
    return devices
