import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402

# the tail's least VSD for saturation at the slow, cold, low-supply crossing (design review R6)
TAIL_HEADROOM_V = 0.4


def row(path, name):
    return next(entry for entry in tomllib.loads(path.read_text())["spec"] if entry["name"] == name)


def gain_limit():
    return row(ROOT / "signoff" / "preamp.limits.toml", "gain")["min"]


def test_gain_holds_at_fast_hot_high_supply(tmp_path):
    case, errors, figures = corner_sweep.run("ac", ("ff", 125, 3.6), tmp_path)
    assert errors == 0 and "gain_db" in figures
    assert figures["gain_db"] >= gain_limit()


@pytest.mark.xfail(strict=True, reason="miss:crossing_tail_1v4 in signoff/pending: with the inputs at 1.4 V "
                                       "the tail keeps 0.3765 V at sf, -40 C, 3.0 V")
def test_tail_holds_at_the_highest_input_common_mode(tmp_path):
    case, errors, figures = corner_sweep.run("ac", ("sf", -40, 3.0), tmp_path, [("vcm", "1.4")])
    assert errors == 0 and "tail_vsd_v" in figures
    assert figures["tail_vsd_v"] >= TAIL_HEADROOM_V


def test_gain_holds_at_fast_hot_high_supply_with_the_inputs_at_1v2(tmp_path):
    gain = row(ROOT / "signoff" / "preamp.limits.toml", "gain")
    case, errors, figures = corner_sweep.run("ac", ("ff", 125, 3.6), tmp_path, [("vcm", "1.2")])
    if errors or "gain_db" not in figures:
        pytest.fail(f"the ac bench gave {errors} ngspice errors" if errors else "the ac bench printed no gain_db")
    assert gain["min"] <= figures["gain_db"] <= gain["max"]


def test_chopped_gain_holds_at_fast_hot_high_supply_with_the_inputs_at_1v2(tmp_path):
    chopped = row(ROOT / "signoff" / "preamp.toml", "chopped_gain")
    case, errors, figures = corner_sweep.run("offset", ("ff", 125, 3.6), tmp_path, [("vcm", "1.2")])
    if errors or "gain_chopped" not in figures:
        pytest.fail(f"the offset bench gave {errors} ngspice errors" if errors
                    else "the offset bench printed no gain_chopped")
    assert chopped["min"] <= figures["gain_chopped"] <= chopped["max"]
