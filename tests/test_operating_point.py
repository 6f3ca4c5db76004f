import re
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402
import default_search_scan  # noqa: E402
from tansel.spice import SpiceError  # noqa: E402


def check_default_search(folder, process, temp, vdd):
    nodes, gain_db = default_search_scan.default_search(folder, process, temp, vdd)
    outside, off_centre, gain_off = default_search_scan.judge(nodes, gain_db, vdd, default_search_scan.aimed_gain(),
                                                              default_search_scan.output_setpoint())
    outputs = {name: nodes[name] for name in default_search_scan.OUTPUTS}
    print(f"gain_db = {gain_db:.4g}, outputs {outputs}, {len(outside)} nodes beyond the rails")

    assert not outside, f"nodes beyond the rails: {outside}"
    assert not off_centre, outputs
    assert not gain_off, gain_db


def test_default_search_finds_the_physical_operating_point(tmp_path):
    check_default_search(tmp_path, "tt", 27, 3.3)


def test_default_search_finds_the_physical_operating_point_at_sf_hot(tmp_path):
    check_default_search(tmp_path, "sf", 125, 3.6)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:default_search_ff in signoff/pending: the default search ends with the clock "
                          "generator's node xclock.d2b at 3.5 V at ff, 27 C, 3.3 V")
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
