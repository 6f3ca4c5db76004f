import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from tansel.spice import SpiceError, corner_header, run_deck

WIDTHS = {"1p41": 1.41, "0p35": 0.35}
LENGTHS = (10.0, 100.0)
GRID_UM = 0.05


@dataclass(frozen=True)
class Line:
    ends: float
    per_um: float

    def resistance(self, length):
        return self.ends + self.per_um * length

    def length(self, resistance):
        return (resistance - self.ends) / self.per_um


def deck(corner):
    lines = [f"resistor values at {corner.name}", corner_header(corner)]
    for name in WIDTHS:
        for index, length in enumerate(LENGTHS):
            node = f"{name}_{index}"
            lines += [f"x{node} {node} 0 0 sky130_fd_pr__res_xhigh_po_{name} l={length:g}", f"v{node} {node} 0 1"]
    lines += [".control", "op"]
    lines += [f"print 1 / abs(i(v{name}_{index}))" for name in WIDTHS for index in range(len(LENGTHS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, folder):
    result = run_deck(folder, "resistors.sp", deck(corner))
    values = dict(re.findall(r"^1 / abs\(i\(v(\w+)\)\) = (\S+)$", result.stdout, re.M))
    wanted = [f"{name}_{index}" for name in WIDTHS for index in range(len(LENGTHS))]
    if result.returncode != 0 or any(key not in values for key in wanted):
        raise SpiceError(f"the resistor run at {corner.name} failed:\n{(result.stdout + result.stderr)[-1500:]}")
    lines = {}
    for name in WIDTHS:
        short, long = (float(values[f"{name}_{index}"]) for index in range(len(LENGTHS)))
        per_um = (long - short) / (LENGTHS[1] - LENGTHS[0])
        lines[name] = Line(short - per_um * LENGTHS[0], per_um)
    return lines


def measure_corners(corners, folder=None):
    with tempfile.TemporaryDirectory() as scratch:
        root = folder or scratch
        with ThreadPoolExecutor(len(corners)) as pool:
            found = pool.map(lambda corner: measure(corner, f"{root}/{corner.name}"), corners)
            return {corner.name: lines for corner, lines in zip(corners, found)}


def round_length(length):
    return round(round(length / GRID_UM) * GRID_UM, 4)
