import re
import sys

import pytest

from conftest import CASES, ROOT
from test_crossings import TAIL_HEADROOM_V

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402
from tansel.size.preamp import target_gain  # noqa: E402
from tansel.size.spec import load, read_limits  # noqa: E402
from tansel.spice import SpiceError, run_deck  # noqa: E402

RAIL_MARGIN_V = 0.1
OUTPUT_MARGIN_V = 0.2
GAIN_MARGIN_DB = 1.0
SENSE_MARGIN_V = 0.1


def run_case(folder, deck, process, temp, vdd):
    title, body = (CASES / "operating_point" / deck).read_text().split("\n", 1)
    result = run_deck(folder, "run.sp", f"{title}\n{corner_sweep.header(process, temp, vdd)}{body}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        raise SpiceError(f"ngspice stopped on {deck}, see {folder / 'run.log'}")
    return log


def figures(log, folder, names):
    # a crash or a missing figure is no catch, so it raises no AssertionError
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)}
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
    nodes = {name: float(value) for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", block.group(1), re.M)
             if not name.endswith("#branch")}
    if not {"outp", "outn"} <= nodes.keys():
        raise SpiceError(f"the operating point has no outp or outn, see {folder / 'run.log'}")
    return nodes, gain_db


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
    gain_aimed = target_gain(read_limits(ROOT / "signoff" / "preamp.limits.toml"))
    assert abs(gain_db - gain_aimed) <= GAIN_MARGIN_DB


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:power_up_sense_nodes in signoff/pending: after the supply ramp the sense nodes sit "
                          "near 2 V on their 1 Gohm at ss, -40 C, 3.0 V and cut the input pair off")
def test_sense_nodes_start_at_their_bias_after_a_supply_ramp(tmp_path):
    vdd = 3.0
    log = run_case(tmp_path, "power_up.sp", "ss", -40, vdd)
    found = figures(log, tmp_path, ["sense_cm_v", "tail_vsd_v", "output_cm_v"])
    print(" ".join(f"{name} = {found[name]:.4g}" for name in ("sense_cm_v", "tail_vsd_v", "output_cm_v")))

    common_mode = load(ROOT / "specs" / "preamp.toml")["bench", "input_common_mode"]
    assert abs(found["sense_cm_v"] - common_mode) <= SENSE_MARGIN_V
    assert found["tail_vsd_v"] >= TAIL_HEADROOM_V
    assert abs(found["output_cm_v"] - vdd / 2) <= OUTPUT_MARGIN_V
