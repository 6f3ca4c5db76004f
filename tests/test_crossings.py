import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402

# the tail's least VSD for saturation at the slow, cold, low-supply crossing (design review R6)
TAIL_HEADROOM_V = 0.4


def gain_limit():
    limits = tomllib.loads((ROOT / "signoff" / "preamp.limits.toml").read_text())
    return next(row["min"] for row in limits["spec"] if row["name"] == "gain")


def test_gain_holds_at_fast_hot_high_supply(tmp_path):
    case, errors, figures = corner_sweep.run("ac", ("ff", 125, 3.6), tmp_path)
    assert errors == 0 and "gain_db" in figures
    assert figures["gain_db"] >= gain_limit()


@pytest.mark.xfail(strict=True, reason="miss:crossing_tail_1v4 in signoff/pending: with the inputs at 1.4 V "
                                       "the tail keeps 0.377 V at sf, -40 C, 3.0 V")
def test_tail_holds_at_the_highest_input_common_mode(tmp_path):
    case, errors, figures = corner_sweep.run("ac", ("sf", -40, 3.0), tmp_path, [("vcm", "1.4")])
    assert errors == 0 and "tail_vsd_v" in figures
    assert figures["tail_vsd_v"] >= TAIL_HEADROOM_V
