import re
import sys
import tomllib

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402
from tansel.spice import SpiceError, run_deck  # noqa: E402

RAIL_MARGIN_V = 0.1
OUTPUT_MARGIN_V = 0.2
GAIN_MARGIN_DB = 1.0


def sized_gain_db():
    # the sizing aims at the middle of the gain row
    limits = tomllib.loads((ROOT / "signoff" / "preamp.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "gain")
    return (row["min"] + row["max"]) / 2


def default_search(folder, process, temp, vdd):
    title, body = (CASES / "operating_point" / "default_search.sp").read_text().split("\n", 1)
    result = run_deck(folder, "run.sp", f"{title}\n{corner_sweep.header(process, temp, vdd)}{body}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # a crash or a missing figure is no catch, so it raises no AssertionError
    block = re.search(r"^operating point begins$(.*)^operating point ends$", log, re.M | re.S)
    gain = re.search(r"^gain_db\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)
    if result.returncode or not block or not gain:
        raise SpiceError(f"no operating point or no gain_db from the default search, see {folder / 'run.log'}")
    nodes = {name: float(value) for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", block.group(1), re.M)
             if not name.endswith("#branch")}
    if not {"outp", "outn"} <= nodes.keys():
        raise SpiceError(f"the operating point has no outp or outn, see {folder / 'run.log'}")
    return nodes, float(gain.group(1))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:default_operating_point in signoff/pending: ngspice's default search settles the "
                          "schematic at tt with the load degeneration nodes near 1e5 V and the outputs at vdd")
def test_default_search_finds_the_physical_operating_point(tmp_path):
    vdd = 3.3
    nodes, gain_db = default_search(tmp_path, "tt", 27, vdd)
    outside = {name: value for name, value in nodes.items()
               if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V}
    outputs = {name: nodes[name] for name in ("outp", "outn")}
    print(f"gain_db = {gain_db:.4g}, outputs {outputs}, {len(outside)} nodes beyond the rails")

    assert not outside, f"nodes beyond the rails: {outside}"
    assert all(abs(value - vdd / 2) <= OUTPUT_MARGIN_V for value in outputs.values()), outputs
    assert abs(gain_db - sized_gain_db()) <= GAIN_MARGIN_DB
