import math
import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError
from tansel.spice import SpiceError, corner_header, run_deck

# the fixed-width variants that Magic extracts, narrowest first
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
LENGTHS = (10.0, 100.0)
GRID_UM = 0.05
CAPACITANCE_FREQUENCY = 1e6


@dataclass(frozen=True)
class Line:
    ends: float
    per_um: float
    capacitance_ends: float = 0.0
    capacitance_per_um: float = 0.0

    def resistance(self, length):
        return self.ends + self.per_um * length

    def length(self, resistance):
        return (resistance - self.ends) / self.per_um

    def capacitance(self, length):
        return self.capacitance_ends + self.capacitance_per_um * length


@dataclass(frozen=True)
class Mismatch:
    body: float
    head: float
    length_offset: float


class KitError(TanselError):
    pass


def deck(corner):
    lines = [f"resistor values at {corner.name}", corner_header(corner)]
    for name in WIDTHS:
        for index, length in enumerate(LENGTHS):
            node = f"{name}_{index}"
            lines += [f"x{node} {node} 0 0 sky130_fd_pr__res_xhigh_po_{name} l={length:g}", f"v{node} {node} 0 1"]

    # both ends on one ac source, so the current is the charge of the resistor's parasitic capacitance
    for name in WIDTHS:
        for index, length in enumerate(LENGTHS):
            node = f"c{name}_{index}"
            lines += [f"x{node} {node} {node} 0 sky130_fd_pr__res_xhigh_po_{name} l={length:g}",
                      f"v{node} {node} 0 dc 0 ac 1"]
    lines += [".control", "op"]
    lines += [f"print 1 / abs(i(v{name}_{index}))" for name in WIDTHS for index in range(len(LENGTHS))]
    lines += [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    lines += [f"print abs(imag(i(vc{name}_{index}))) / {2 * math.pi * CAPACITANCE_FREQUENCY:.10g}"
              for name in WIDTHS for index in range(len(LENGTHS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, folder):
    result = run_deck(folder, "resistors.sp", deck(corner))
    values = dict(re.findall(r"^1 / abs\(i\(v(\w+)\)\) = (\S+)$", result.stdout, re.M))
    capacitances = dict(re.findall(r"^abs\(imag\(i\(vc(\w+)\)\)\) / \S+ = (\S+)$", result.stdout, re.M))
    wanted = [f"{name}_{index}" for name in WIDTHS for index in range(len(LENGTHS))]
    if result.returncode != 0 or any(key not in values or key not in capacitances for key in wanted):
        raise SpiceError(f"the resistor run at {corner.name} failed:\n{(result.stdout + result.stderr)[-1500:]}")
    lines = {}
    for name in WIDTHS:
        short, long = (float(values[f"{name}_{index}"]) for index in range(len(LENGTHS)))
        per_um = (long - short) / (LENGTHS[1] - LENGTHS[0])
        short_c, long_c = (float(capacitances[f"{name}_{index}"]) for index in range(len(LENGTHS)))
        capacitance_per_um = (long_c - short_c) / (LENGTHS[1] - LENGTHS[0])
        lines[name] = Line(short - per_um * LENGTHS[0], per_um, short_c - capacitance_per_um * LENGTHS[0],
                           capacitance_per_um)
    return lines


def measure_corners(corners, folder=None):
    with tempfile.TemporaryDirectory() as scratch:
        root = folder or scratch
        with ThreadPoolExecutor(len(corners)) as pool:
            found = pool.map(lambda corner: measure(corner, f"{root}/{corner.name}"), corners)
            return {corner.name: lines for corner, lines in zip(corners, found)}


def round_length(length):
    return round(round(length / GRID_UM) * GRID_UM, 4)


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.tech" / "combined" / "continuous"


def read_mismatch(folder=None):
    folder = Path(folder or kit_models())
    globals_path = folder / "models_global.spice"
    resistors_path = folder / "models_resistors.spice"
    for path in (globals_path, resistors_path):
        if not path.is_file():
            raise KitError(f"the PDK's model file {path} is missing")

    coefficients = {}
    text = globals_path.read_text(errors="replace")
    for name in ("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_generic_po_head"):
        found = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise KitError(f"{globals_path} gives no value of {name}")
        coefficients[name] = float(found.group(1))

    # the sizing's mismatch arithmetic holds only while the model scales its terms this way
    model = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", resistors_path.read_text(errors="replace"),
                      re.M | re.S)
    if not model:
        raise KitError(f"{resistors_path} holds no subcircuit sky130_fd_pr__res_xhigh_po")
    body = re.sub(r"\s+", "", model.group(0))
    scalings = {"body": "sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)",
                "head": "sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
                        "/sqrt(w*mult)"}
    for part, scaling in scalings.items():
        if scaling not in body:
            raise KitError(f"the res_xhigh_po model in {resistors_path} no longer draws its {part} mismatch as "
                           f"{scaling}, which the sizing assumes")
    offset = re.search(r"leff=\{l-([0-9.]+)\}", body)
    if not offset:
        raise KitError(f"the res_xhigh_po model in {resistors_path} gives no effective length l - offset")
    return Mismatch(coefficients["sw_mm_sky130_fd_pr__res_xhigh_po"],
                    coefficients["sw_mm_sky130_fd_pr__res_generic_po_head"], float(offset.group(1)))
