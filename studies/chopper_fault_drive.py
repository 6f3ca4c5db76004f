import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel.errors import TanselError  # noqa: E402
from tansel.size.check import parse_figure  # noqa: E402
from tansel.spice import Corner, corner_header, run_deck  # noqa: E402

DESIGN = ROOT / "design" / "preamp"
NETLIST = "design/preamp/preamp.spice"
PATCH = ROOT / "tests" / "faults" / "chopper_phases_swapped.patch"
DECK = Path(__file__).resolve().with_suffix(".sp")
OFFSET_BENCH = ROOT / "benches" / "preamp" / "offset.sp"
CORNER = Corner("tt", "tt", 27, 3.3)
NODES = {"drvp": "drvp", "drvn": "drvn", "switchp": "xdut.xcore.switchp", "switchn": "xdut.xcore.switchn"}
WINDOWS = {"first": "2.25 to 2.75 us", "second": "3.25 to 3.75 us"}


class StudyError(TanselError):
    pass


def copy_design(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("preamp.spice", "clockgen.spice"):
        shutil.copy(DESIGN / name, folder / name)
    return folder / "preamp.spice"


def faulted_design(folder):
    clean = (ROOT / NETLIST).read_text()
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / NETLIST
        copy.parent.mkdir(parents=True)
        copy.write_text(clean)

        # Keep git from finding a repository above the scratch folder, where git apply would read
        # the patch's paths from that repository's top instead.
        environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(scratch).parent))
        result = subprocess.run(["git", "apply", f"--include={NETLIST}", str(PATCH)], cwd=scratch,
                                capture_output=True, text=True, env=environment)
        if result.returncode:
            raise StudyError(f"git apply of {PATCH.name} failed on a copy of {NETLIST}: {result.stderr.strip()}")
        faulted = copy.read_text()
    if faulted == clean:
        raise StudyError(f"{PATCH.name} changed nothing in a copy of {NETLIST}")

    netlist = copy_design(folder)
    netlist.write_text(faulted)
    return netlist


def offset_nodeset():
    lines = [line for line in OFFSET_BENCH.read_text().splitlines() if line.startswith(".nodeset ")]
    if len(lines) != 1:
        raise StudyError(f"{OFFSET_BENCH} has {len(lines)} .nodeset lines, not one")
    return lines[0]


def phases(figures, vdd):
    # name each window by the phase whose signal is high through it and the other's low
    half = vdd / 2
    if figures["ph1_first"] > half > figures["ph1_second"] and figures["ph2_second"] > half > figures["ph2_first"]:
        return {"ph1": "first", "ph2": "second"}
    if figures["ph1_second"] > half > figures["ph1_first"] and figures["ph2_first"] > half > figures["ph2_second"]:
        return {"ph1": "second", "ph2": "first"}
    raise StudyError("neither window lies in ph1 with the other in ph2: "
                     + ", ".join(f"{name} {figures[name]:.3f} V" for name in
                                 ("ph1_first", "ph1_second", "ph2_first", "ph2_second")))


def read_figures(log, folder):
    names = [f"{signal}_{window}" for signal in ("ph1", "ph2", *NODES) for window in WINDOWS]
    try:
        return {name: parse_figure(log, name) for name in names}
    except TanselError as error:
        raise StudyError(f"{error}, see {folder / 'run.log'}") from None


def drive(folder, netlist, nodeset):
    title, body = DECK.read_text().split("\n", 1)
    result = run_deck(folder, "run.sp", f"{title}\n{corner_header(CORNER, netlist)}{nodeset}\n{body}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise StudyError(f"ngspice stopped with status {result.returncode}, see {folder / 'run.log'}")
    figures = read_figures(log, folder)
    try:
        windows = phases(figures, CORNER.vdd)
    except StudyError as error:
        raise StudyError(f"{error}, see {folder / 'run.log'}") from None
    return {(node, phase): figures[f"{node}_{window}"] for node in NODES for phase, window in windows.items()}


def main():
    parser = argparse.ArgumentParser(description="drive lines of the preamp with and without chopper_phases_swapped")
    parser.add_argument("--out", default="build/studies/chopper_fault_drive")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()

    try:
        nodeset = offset_nodeset()
        netlists = {"clean": copy_design(out / "clean"), "faulted": faulted_design(out / "faulted")}
        with ThreadPoolExecutor(len(netlists)) as pool:
            futures = {name: pool.submit(drive, out / name, netlist, nodeset) for name, netlist in netlists.items()}
            means = {name: future.result() for name, future in futures.items()}
    except TanselError as error:
        sys.exit(f"chopper fault drive: {error}")

    print(f"mean over the middle half of one ph1 and one ph2, tt, 27 C, {CORNER.vdd:g} V, no mismatch")
    print(f"{'node':20} {'clean ph1':>10} {'clean ph2':>10} {'faulted ph1':>12} {'faulted ph2':>12}")
    for node, name in NODES.items():
        print(f"{name:20} {means['clean'][node, 'ph1']:10.3f} {means['clean'][node, 'ph2']:10.3f} "
              f"{means['faulted'][node, 'ph1']:12.3f} {means['faulted'][node, 'ph2']:12.3f}")


if __name__ == "__main__":
    main()
