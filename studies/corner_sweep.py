import argparse
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel.spice import Corner, corner_header, run_deck  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
RESISTOR_CORNER = {"ss": "high", "ff": "low"}


def header(process, temp, vdd):
    corner = Corner(f"{process}_{temp}_{vdd}", process, temp, vdd, RESISTOR_CORNER.get(process, "nom"))
    return corner_header(corner, ROOT / "design" / "preamp" / "preamp.spice")


def override(text, parameters):
    for name, value in parameters:
        pattern = re.compile(rf"^\.param {re.escape(name)}=\S+$", re.M)
        if not pattern.search(text):
            raise SystemExit(f"the bench has no line .param {name}=VALUE to override")
        text = pattern.sub(f".param {name}={value}", text)
    return text


def run(bench, case, out, parameters=()):
    process, temp, vdd = case
    folder = out / bench / f"{process}_{temp}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    text = override((ROOT / "benches" / "preamp" / f"{bench}.sp").read_text(), parameters)
    title, body = text.split("\n", 1)
    result = run_deck(folder, "run.sp", f"{title}\n{header(process, temp, vdd)}{body}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = len(re.findall(r"^Error", log, re.M))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)}
    return case, errors, figures


def main():
    parser = argparse.ArgumentParser(description="run a preamp bench at every process, temperature and supply")
    parser.add_argument("bench")
    parser.add_argument("figures", help="comma-separated figure names that every run must print")
    parser.add_argument("--out", default="build/studies/corner_sweep")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a .param line of the bench, such as vcm=1.4")
    arguments = parser.parse_args()
    wanted = arguments.figures.split(",")
    parameters = [tuple(item.split("=", 1)) for item in arguments.param]
    if any(len(pair) != 2 or not pair[1] for pair in parameters):
        parser.error("each --param needs NAME=VALUE")
    override((ROOT / "benches" / "preamp" / f"{arguments.bench}.sp").read_text(), parameters)

    cases = list(itertools.product(PROCESSES, TEMPERATURES, SUPPLIES))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: run(arguments.bench, case, Path(arguments.out), parameters), cases))

    failed = 0
    for case, errors, figures in results:
        missing = [name for name in wanted if name not in figures]
        if errors or missing:
            failed += 1
            print(f"failed {case}: {errors} ngspice errors, missing {' '.join(missing) or 'nothing'}")
    print(f"{arguments.bench}: {len(results) - failed} of {len(results)} runs clean")
    for name in wanted:
        values = [(figures[name], case) for case, errors, figures in results if name in figures]
        if values:
            low, high = min(values), max(values)
            print(f"  {name} from {low[0]:.4g} at {low[1]} to {high[0]:.4g} at {high[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
