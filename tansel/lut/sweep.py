import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tansel.errors import TanselError

LENGTHS_UM = (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20)
VGS_STEP = 0.025
VGS_MAX = 3.3
VDS = (0, 0.05, 0.1, 0.3, 0.6, 1.0, 1.65, 2.5, 3.3)
VSB = (0, 0.5, 1.0, 1.5, 2.0)
SWEEP_WIDTH_UM = 10
NOISE_VDS = 1.65
NOISE_VSB = 0
NOISE_EVERY = 4
NOISE_FREQUENCIES = (1e3, 1e5, 1e7)

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")

# instance parameters saved from ngspice; the table's capacitances are built from them
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
         "cgso", "cgdo", "cgbo", "capbd")

DEVICES = {
    "nfet_g5v0d10v5": "n",
    "pfet_g5v0d10v5": "p",
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


CORNERS = {
    "tt": (Corner("tt", "tt", 27),),
    "ss": (Corner("ss_hot", "ss", 125), Corner("ss_cold", "ss", -40)),
    "ff": (Corner("ff_cold", "ff", -40), Corner("ff_hot", "ff", 125)),
    "sf": (Corner("sf", "sf", 27),),
    "fs": (Corner("fs", "fs", 27),),
}


@dataclass(frozen=True)
class Grid:
    lengths: tuple = LENGTHS_UM
    vgs_step: float = VGS_STEP

    @property
    def vgs(self):
        count = int(round(VGS_MAX / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 6)

    @property
    def noise_vgs(self):
        return self.vgs[::NOISE_EVERY]


def select_corners(names):
    chosen = []
    for name in names:
        if name not in CORNERS:
            raise TanselError(f"unknown corner '{name}'; the corners are {', '.join(CORNERS)}")
        chosen.extend(c for c in CORNERS[name] if c not in chosen)
    return chosen


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TanselError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    kit = os.environ.get("PDK", "sky130A")
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TanselError(f"the kit's model library {library} does not exist")
    return library


def check_device(device, library):
    if device not in DEVICES:
        raise TanselError(f"unknown device '{device}'; the 3.3 V devices are {', '.join(DEVICES)}")
    models = library.parent / "continuous" / "models_fet.spice"
    pattern = re.compile(rf"^\.subckt\s+sky130_fd_pr__{device}\s", re.MULTILINE)
    if not models.is_file() or not pattern.search(models.read_text(errors="replace")):
        raise TanselError(f"the kit's models in {models} have no subcircuit sky130_fd_pr__{device}")


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise TanselError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise TanselError("ngspice -v did not print its version")
    return match.group(1)


def instance(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def write_deck(folder, device, corner, library, grid):
    sign = -1 if DEVICES[device] == "p" else 1
    lines = [
        f"lookup table sweep of {device} at {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp}",
        "vg g 0 0 ac 1",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(grid.lengths):
        lines += [
            f"vs{index} d d{index} 0",
            f"xm{index} d{index} g 0 b sky130_fd_pr__{device} w={SWEEP_WIDTH_UM} l={length}",
            f"h{index} n{index} 0 vs{index} 1",
        ]

    saves = [f"{instance(i, device)}[{name}]" for i in range(len(grid.lengths)) for name in SAVED]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {' '.join(saves[i:i + 14])}" for i in range(0, len(saves), 14)]
    stop = sign * grid.vgs[-1]
    for body, vsb in enumerate(VSB):
        for drain, vds in enumerate(VDS):
            lines += [
                f"alter vb dc={-sign * vsb}",
                f"alter vd dc={sign * vds}",
                f"dc vg 0 {stop:g} {sign * grid.vgs_step:g}",
                f"wrdata dc_{body}_{drain}.txt all",
                "destroy all",
            ]

    lines += ["delete all", "set appendwrite", "unset wr_vecnames", f"alter vb dc={-sign * NOISE_VSB}",
              f"alter vd dc={sign * NOISE_VDS}"]
    start, stop = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    for index in range(len(grid.lengths)):
        for vgs in grid.noise_vgs:
            lines += [
                f"alter vg dc={sign * vgs:g}",
                f"noise v(n{index}) vg dec 1 {start:g} {stop:g}",
                "setplot noise1",
                f"wrdata noise_{index}.txt onoise_spectrum",
                "destroy all",
            ]
    lines += ["echo lookup sweep finished", ".endc", ".end"]
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_columns(path, rows, names):
    if not path.is_file():
        raise TanselError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "v-sweep" or any(header.count(name) != 1 for name in names):
        raise TanselError(f"{path.name} has unexpected columns")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TanselError(f"{path.name} holds a line that is not numbers") from None
    if data.shape != (rows, len(header)) or not np.all(np.isfinite(data)):
        raise TanselError(f"{path.name} is truncated or garbled: expected {rows} rows of {len(header)}")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def parse_sweep(folder, device, grid):
    sign = -1 if DEVICES[device] == "p" else 1
    vgs = grid.vgs
    shape = (len(grid.lengths), len(VSB), len(VDS), len(vgs))
    raw = {name: np.empty(shape) for name in SAVED}
    names = {f"{instance(i, device)}[{name}]": (i, name)
             for i in range(len(grid.lengths)) for name in SAVED}
    for body in range(len(VSB)):
        for drain in range(len(VDS)):
            path = folder / f"dc_{body}_{drain}.txt"
            sweep, columns = read_columns(path, len(vgs), names)
            if not np.allclose(sign * sweep, vgs, atol=1e-6):
                raise TanselError(f"{path.name} sweeps the wrong gate voltages")
            for name, (index, parameter) in names.items():
                raw[parameter][index, body, drain] = columns[name]

    table = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
    }
    for name in PER_WIDTH:
        table[name] = table[name] / SWEEP_WIDTH_UM

    noise = np.empty((len(grid.lengths), len(grid.noise_vgs), len(NOISE_FREQUENCIES)))
    frequencies = np.geomspace(NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1], 5)
    picked = [int(np.argmin(abs(frequencies - f))) for f in NOISE_FREQUENCIES]
    for index in range(len(grid.lengths)):
        path = folder / f"noise_{index}.txt"
        if not path.is_file():
            raise TanselError(f"ngspice wrote no {path.name}")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError:
            raise TanselError(f"{path.name} holds a line that is not numbers") from None
        expected = (len(grid.noise_vgs) * len(frequencies), 2)
        if data.shape != expected or not np.all(np.isfinite(data)):
            raise TanselError(f"{path.name} is truncated or garbled: expected {expected[0]} rows of 2")
        data = data.reshape(len(grid.noise_vgs), len(frequencies), 2)
        if not np.allclose(data[:, :, 0], frequencies, rtol=1e-6):
            raise TanselError(f"{path.name} holds the wrong frequencies")
        noise[index] = data[:, picked, 1] ** 2 / SWEEP_WIDTH_UM
    table["noise"] = noise
    return table


def run_ngspice(folder, deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise TanselError(f"ngspice failed in {folder}: {reason}")
    if "lookup sweep finished" not in result.stdout:
        raise TanselError(f"ngspice stopped before the end of the sweep in {folder}")


def save_table(path, table, device, corner, library, version, grid, generator):
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = dict(table)
    arrays.update(
        length=np.array(grid.lengths, dtype=float),
        vgs=grid.vgs,
        vds=np.array(VDS, dtype=float),
        vsb=np.array(VSB, dtype=float),
        noise_vgs=grid.noise_vgs,
        noise_vds=np.array(NOISE_VDS, dtype=float),
        noise_vsb=np.array(NOISE_VSB, dtype=float),
        noise_frequency=np.array(NOISE_FREQUENCIES),
        width=np.array(SWEEP_WIDTH_UM, dtype=float),
        device=np.array(device),
        corner=np.array(corner.name),
        process=np.array(corner.process),
        temp=np.array(corner.temp, dtype=float),
        model_library=np.array(str(library)),
        ngspice=np.array(version),
        generator=np.array(generator),
    )
    # write beside the target and rename, so that a failed build leaves no table behind
    handle, temporary = tempfile.mkstemp(suffix=".npz", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez_compressed(stream, **arrays)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def build_table(device, corner, out, work, library, version, grid, generator):
    start = time.monotonic()
    folder = work / f"{device}-{corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = write_deck(folder, device, corner, library, grid)
    run_ngspice(folder, deck)
    table = parse_sweep(folder, device, grid)
    path = out / device / f"{corner.name}.npz"
    save_table(path, table, device, corner, library, version, grid, generator)
    shutil.rmtree(folder, ignore_errors=True)
    return path, time.monotonic() - start


def build(devices, corner_names, out, jobs=None, grid=Grid(), generator="tansel lut build", report=print):
    library = model_library()
    for device in devices:
        check_device(device, library)
    corners = select_corners(corner_names)
    version = ngspice_version()
    out = Path(out)
    work = out / "work"
    jobs = jobs or os.cpu_count() or 1
    tasks = [(device, corner) for device in devices for corner in corners]

    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_table, device, corner, out, work, library, version, grid, generator):
                   (device, corner) for device, corner in tasks}
        for future in as_completed(futures):
            device, corner = futures[future]
            try:
                path, seconds = future.result()
            except TanselError as error:
                failures.append(f"{device} {corner.name}: {error}")
                continue
            report(f"{path}  {seconds:.1f} s")
    if work.is_dir() and not any(work.iterdir()):
        work.rmdir()
    if failures:
        raise TanselError("; ".join(failures))
    return [out / device / f"{corner.name}.npz" for device, corner in tasks]
