import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError

GENERATORS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__res_xhigh_po_0p35": "sky130_fd_pr__res_xhigh_po_0p35",
    "sky130_fd_pr__res_xhigh_po_1p41": "sky130_fd_pr__res_xhigh_po_1p41",
}
GRID = 0.005
WIDEST_FINGER = 12.0
NARROWEST_SHARED_FINGER = 2.0
LONGEST_STRIPE = 15.0


class MagicError(TanselError):
    pass


@dataclass(frozen=True)
class Cell:
    generator: str
    width: float
    length: float
    count: int

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        if self.generator.startswith("sky130_fd_pr__res"):
            return f"{self.generator[14:]}_l{text(self.length)}_nx{self.count}"
        return f"{self.generator[14:18]}_w{text(self.width)}_l{text(self.length)}_nf{self.count}"

    def parameters(self):
        if self.generator.startswith("sky130_fd_pr__res"):
            return {"l": self.length, "nx": self.count, "hv_guard": 1}
        return {"w": self.width, "l": self.length, "nf": self.count}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def mos_cell(kind, finger, length, fingers=1):
    if finger > WIDEST_FINGER:
        raise TanselError(f"a finger {finger} um wide is wider than {WIDEST_FINGER} um; "
                          "give the finger width as w and the finger count as m and mult")
    if fingers > 1 and finger < NARROWEST_SHARED_FINGER:
        raise TanselError(f"fingers {finger} um wide are too narrow to share their wiring; "
                          f"draw them at least {NARROWEST_SHARED_FINGER} um wide")
    if not on_grid(finger) or not on_grid(length):
        raise TanselError(f"a device of {finger} by {length} um lies off the {GRID} um grid")
    return Cell(GENERATORS[kind], finger, length, fingers)


def resistor_cell(model, length, longest=LONGEST_STRIPE):
    first = max(1, math.ceil(length / longest - 1e-9))
    for stripes in range(first, first + 20):
        if on_grid(length / stripes):
            return Cell(GENERATORS[model], 0, round(length / stripes, 3), stripes)
    raise TanselError(f"no stripe count gives a length of {length} um on the {GRID} um grid")


def magic_script(cells, folder):
    lines = ["proc tansel_draw {name generator parameters path} {",
             "    cellname create $name",
             "    load $name -silent",
             "    set all [dict merge [sky130::${generator}_defaults] $parameters]",
             "    sky130::${generator}_draw $all",
             "    save $name",
             "    gds write $path",
             "}"]
    for cell in cells:
        parameters = " ".join(f"{key} {value}" for key, value in cell.parameters().items())
        path = Path(folder) / f"{cell.name}.gds"
        lines.append(f"if {{[catch {{tansel_draw {cell.name} {cell.generator} {{{parameters}}} {path}}} message]}} "
                     f"{{puts \"tansel-error {cell.name}: $message\"}} else {{puts \"tansel-wrote {cell.name}\"}}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's magicrc {path} is missing")
    return path


def draw(cells, folder, magic="magic", timeout=600):
    if shutil.which(magic) is None:
        raise MagicError(f"Magic ({magic}) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "devices.tcl"
    script.write_text(magic_script(cells, folder.resolve()))

    # magic writes .mag files into its working folder, so it runs in the build folder
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish within {timeout} s") from None
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    return check_magic_log(result.stdout + result.stderr, cells, folder, result.returncode)


def check_magic_log(text, cells, folder, returncode=0):
    errors = [line for line in text.splitlines() if line.startswith("tansel-error") or line.startswith("Error")]
    wrote = {line.split()[1] for line in text.splitlines() if line.startswith("tansel-wrote ")}
    if errors:
        raise MagicError("Magic failed: " + "; ".join(errors[:5]))
    if returncode != 0:
        raise MagicError(f"Magic exited with status {returncode}")
    paths = {}
    for cell in cells:
        path = Path(folder) / f"{cell.name}.gds"
        if cell.name not in wrote or not path.is_file():
            raise MagicError(f"Magic wrote no layout of {cell.name}")
        paths[cell.name] = path
    return paths
