import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError

RESCAP = {"high": "res_high__cap_high", "low": "res_low__cap_low", "nom": "res_typical__cap_typical"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class SpiceError(TanselError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    resistor: str = "nom"


def read_corners(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise TanselError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
        return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                      entry.get("res", "nom"))
                for entry in data["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TanselError(f"{path} has no readable [[corner]] list: {error}") from None


def corner_header(corner, netlist=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    process = corner.process
    lines = [f"* {corner.name}: {process}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for name in (f"parameters_fet_{process}", f"parameters_res_{corner.resistor}",
                 f"parameters_cap_{corner.resistor}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    rescap = RESCAP[corner.resistor]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice"]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, ngspice="ngspice"):
    # one thread and signoff's HSPICE compatibility, as signoff runs its benches
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    try:
        return subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not on PATH") from None
