import re
import sys
import tomllib

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402
from tansel.size.preamp import target_gain  # noqa: E402
from tansel.size.spec import read_limits  # noqa: E402
from tansel.spice import SpiceError, run_deck  # noqa: E402

RAIL_MARGIN_V = 0.1
OUTPUT_MARGIN_V = 0.2
GAIN_MARGIN_DB = 1.0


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


def check_default_search(folder, process, temp, vdd):
    nodes, gain_db = default_search(folder, process, temp, vdd)
    outside = {name: value for name, value in nodes.items()
               if not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V}
    outputs = {name: nodes[name] for name in ("outp", "outn")}
    print(f"gain_db = {gain_db:.4g}, outputs {outputs}, {len(outside)} nodes beyond the rails")

    assert not outside, f"nodes beyond the rails: {outside}"
    assert all(abs(value - vdd / 2) <= OUTPUT_MARGIN_V for value in outputs.values()), outputs
    gain_aimed = target_gain(read_limits(ROOT / "signoff" / "preamp.limits.toml"))
    assert abs(gain_db - gain_aimed) <= GAIN_MARGIN_DB


def test_default_search_finds_the_physical_operating_point(tmp_path):
    check_default_search(tmp_path, "tt", 27, 3.3)


def test_default_search_finds_the_physical_operating_point_at_sf_hot(tmp_path):
    check_default_search(tmp_path, "sf", 125, 3.6)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:default_operating_point in signoff/pending: ngspice's default search settles the "
                          "schematic at ff, 27 C, 3.3 V on a state with nodes beyond the rails")
def test_default_search_finds_the_physical_operating_point_at_ff(tmp_path):
    check_default_search(tmp_path, "ff", 27, 3.3)


def startup_limit_us():
    config = tomllib.loads((ROOT / "signoff" / "preamp.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == "start_us")


def startup_settings():
    deck = (ROOT / "benches" / "preamp" / "startup.sp").read_text()
    common_mode = re.search(r"^\.param vcm=(\S+)$", deck, re.M)
    band = re.search(r"abs\(v\(inp\) - vcm_v\) gt (\d+)m ", deck)
    if not common_mode or not band:
        raise SpiceError("the startup bench has no .param vcm line or no settling band")
    return float(common_mode.group(1)), float(band.group(1)) / 1000


def test_sense_nodes_settle_at_vcm_after_a_supply_ramp(tmp_path):
    common_mode, band = startup_settings()
    case, errors, found = corner_sweep.run("startup", ("ss", -40, 3.0), tmp_path)
    names = ("start_us", "inp_last_v", "inn_last_v")
    missing = [name for name in names if name not in found]
    if errors or missing:
        raise SpiceError(f"the startup run has {errors} ngspice errors and lacks {missing}, see {tmp_path}")
    print(" ".join(f"{name} = {found[name]:.4g}" for name in names))

    assert found["start_us"] <= startup_limit_us()
    assert abs(found["inp_last_v"] - common_mode) <= band
    assert abs(found["inn_last_v"] - common_mode) <= band
