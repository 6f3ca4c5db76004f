import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "preamp" / "offset.py"


def run_log(residue_uv="-17.26", gain_chopped="8.7314", resolution_uv="1", static_uv="1.051e+04",
            static_gain="8.9447"):
    figures = {"residue_uv": residue_uv, "gain_chopped": gain_chopped, "resolution_uv": resolution_uv,
               "static_uv": static_uv, "static_gain": static_gain}
    lines = ["residue             =  -1.726010e-05 from=  6.000000e-06 to=  1.600000e-05"]
    lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def offset(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_sample_one_by_hand(tmp_path):
    # 17.26 uV at the output over a chopped gain of 8.7314, and 10510 uV over 8.9447 unchopped
    result, figures = offset(tmp_path, run_log())
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(1.9768, rel=1e-4)
    assert figures["vos_static_uv"] == pytest.approx(1175.0, rel=1e-3)


@pytest.mark.parametrize("residue", ["30", "-30"])
def test_both_signs_of_the_mean_give_its_magnitude(tmp_path, residue):
    result, figures = offset(tmp_path, run_log(residue_uv=residue, gain_chopped="10"))
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(3.0)


@pytest.mark.parametrize("residue, expected", [("0.99", 0.1), ("-0.99", 0.1), ("1.01", 0.101), ("-1.01", 0.101)])
def test_resolution_bounds_a_smaller_mean(tmp_path, residue, expected):
    result, figures = offset(tmp_path, run_log(residue_uv=residue, gain_chopped="10", resolution_uv="1"))
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(expected)


def test_negative_gain_refers_the_magnitude(tmp_path):
    result, figures = offset(tmp_path, run_log(residue_uv="30", gain_chopped="-10", static_gain="10"))
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(3.0)


@pytest.mark.parametrize("gain, expected", [("3e-4", 1 / 3e-4), ("0.04", 25.0), ("0", 1e6), ("-0", 1e6)])
def test_collapsed_gain_gives_a_finite_large_offset(tmp_path, gain, expected):
    result, figures = offset(tmp_path, run_log(residue_uv="0.2", gain_chopped=gain, resolution_uv="1"))
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("gain, divisor", [("9e-07", 1e-6), ("-9e-07", 1e-6), ("1.1e-06", 1.1e-6),
                                           ("-1.1e-06", 1.1e-6)])
def test_gain_floor_just_each_side(tmp_path, gain, divisor):
    # GAIN_FLOOR is 1e-6: a gain of 0.9 times it is read as the floor, one of 1.1 times it as itself,
    # in both the chopped and the static offset
    result, figures = offset(tmp_path, run_log(residue_uv="2", gain_chopped=gain, resolution_uv="1",
                                               static_uv="3", static_gain=gain))
    assert result.returncode == 0, result.stderr
    assert figures["vos_uv"] == pytest.approx(2 / divisor, rel=1e-5)
    assert figures["vos_static_uv"] == pytest.approx(3 / divisor, rel=1e-5)


@pytest.mark.parametrize("change", [
    {"gain_chopped": "nan"},
    {"gain_chopped": "inf"},
    {"residue_uv": "nan"},
    {"static_gain": "nan"},
    {"gain_chopped": "8.7x"},
    {"gain_chopped": None},
    {"resolution_uv": None},
    {"static_uv": None},
    {"resolution_uv": "0"},
])
def test_unusable_run_fails(tmp_path, change):
    result, figures = offset(tmp_path, run_log(**change))
    assert result.returncode != 0
    assert figures == {}


def test_missing_log_fails(tmp_path):
    result, figures = offset(tmp_path, None)
    assert result.returncode != 0
    assert "no run log" in result.stderr and figures == {}


def test_missing_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
