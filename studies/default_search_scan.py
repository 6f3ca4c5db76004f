import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import corner_sweep

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel.errors import TanselError  # noqa: E402
from tansel.size import spec as specification  # noqa: E402
from tansel.size.preamp import aimed_gain as sized_gain  # noqa: E402
from tansel.spice import SpiceError, run_deck  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "operating_point"
RAIL_MARGIN_V = 0.1
OUTPUT_MARGIN_V = 0.2
GAIN_MARGIN_DB = 1.0
OUTPUTS = ("outp", "outn")


def run_case(folder, deck, process, temp, vdd):
    title, body = (DECKS / deck).read_text().split("\n", 1)
    result = run_deck(folder, "run.sp", f"{title}\n{corner_sweep.header(process, temp, vdd)}{body}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise SpiceError(f"ngspice stopped on {deck}, see {folder / 'run.log'}")
    return log


def number(text, name, folder):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {text} is not a number, see {folder / 'run.log'}")
    return value


def figures(log, folder, names):
    # a crash or a missing figure is no catch, so it raises no AssertionError
    found = {name: number(value, name, folder)
             for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"no {' '.join(missing)} in {folder / 'run.log'}")
    return found


def default_search(folder, process, temp, vdd):
    log = run_case(folder, "default_search.sp", process, temp, vdd)
    gain_db = figures(log, folder, ["gain_db"])["gain_db"]
    block = re.search(r"^operating point begins$(.*)^operating point ends$", log, re.M | re.S)
    if not block:
        raise SpiceError(f"no operating point in {folder / 'run.log'}")
    nodes = {name: number(value, name, folder)
             for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", block.group(1), re.M)
             if not name.endswith("#branch")}
    if not set(OUTPUTS) <= nodes.keys():
        raise SpiceError(f"the operating point has no outp or outn, see {folder / 'run.log'}")
    return nodes, gain_db


def judge(nodes, gain_db, vdd, gain_aimed, setpoint):
    # nodes beyond the rails, outputs away from setpoint times vdd, and whether the gain misses its aim
    outside = {name: value for name, value in nodes.items()
               if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V}
    off_centre = {name: nodes[name] for name in OUTPUTS
                  if not abs(nodes[name] - setpoint * vdd) <= OUTPUT_MARGIN_V}
    gain_off = not abs(gain_db - gain_aimed) <= GAIN_MARGIN_DB
    return outside, off_centre, gain_off


def aimed_gain():
    return sized_gain(specification.load(ROOT / "specs" / "preamp.toml"),
                      specification.read_limits(ROOT / "signoff" / "preamp.limits.toml"))


def output_setpoint():
    return specification.load(ROOT / "specs" / "preamp.toml")["cmfb", "setpoint"]


def scan(out, case, gain_aimed, setpoint):
    process, temp, vdd = case
    folder = out / f"{process}_{temp}_{vdd}"
    try:
        nodes, gain_db = default_search(folder, process, temp, vdd)
    except SpiceError as error:
        return {"case": case, "state": "failed", "reason": str(error)}
    outside, off_centre, gain_off = judge(nodes, gain_db, vdd, gain_aimed, setpoint)
    state = "false" if outside or off_centre or gain_off else "physical"
    return {"case": case, "state": state, "gain_db": gain_db, "outside": len(outside), "off_centre": len(off_centre)}


def crossing(case):
    process, temp, vdd = case
    return f"{process} {temp} C {vdd} V"


def main():
    parser = argparse.ArgumentParser(description="ngspice's default operating-point search at the 45 crossings")
    parser.add_argument("--out", default="build/studies/default_search_scan")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs needs at least 1")

    try:
        gain_aimed = aimed_gain()
        setpoint = output_setpoint()
    except TanselError as error:
        sys.exit(f"default search scan: {error}")
    out = Path(arguments.out).resolve()
    cases = list(itertools.product(corner_sweep.PROCESSES, corner_sweep.TEMPERATURES, corner_sweep.SUPPLIES))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: scan(out, case, gain_aimed, setpoint), cases))

    print(f"default search on {ROOT / 'design' / 'preamp' / 'preamp.spice'}, gain aimed at {gain_aimed:.2f} dB")
    print(f"{'crossing':16} {'state':9} {'gain (dB)':>10} {'beyond rails':>13} {'outputs off':>12}")
    for result in results:
        if result["state"] == "failed":
            print(f"{crossing(result['case']):16} {'failed':9} {result['reason']}")
        else:
            print(f"{crossing(result['case']):16} {result['state']:9} {result['gain_db']:10.2f} "
                  f"{result['outside']:13d} {result['off_centre']:12d}")

    counts = {state: [result["case"] for result in results if result["state"] == state]
              for state in ("physical", "false", "failed")}
    print(f"{len(results)} crossings: {len(counts['physical'])} physical, {len(counts['false'])} false, "
          f"{len(counts['failed'])} failed")
    for state in ("false", "failed"):
        if counts[state]:
            print(f"{state}: {', '.join(crossing(case) for case in counts[state])}")
    return 1 if counts["failed"] else 0


if __name__ == "__main__":
    raise SystemExit(main())
