import json
import math
import os
import subprocess

import pytest

from conftest import fake_tool
from tansel import cli
from tansel.size import trimdac_check
from tansel.size.trimdac_check import CheckError, compare

PREDICTED = {"unit_resistance_ohm": 4900.0, "lsb_v": 4.7e-3, "span_v": 0.296, "dnl_spread_lsb": 0.021,
             "settling_s": 10e-6}


def failed(comparisons):
    return sorted(comparison.key for comparison in comparisons if not comparison.passed)


def test_sized_netlist_meets_its_prediction(sized_trimdac, capsys):
    status = cli.main(["predict", "trimdac", "--design", str(sized_trimdac)])
    output = capsys.readouterr().out
    assert "prediction test pass" in output, output
    assert status == 0


@pytest.mark.parametrize("key", sorted(PREDICTED))
def test_tolerance_just_each_side(key):
    prediction = {"figures": dict(PREDICTED)}
    for factor in (1.149, 0.851):
        assert failed(compare(prediction, dict(PREDICTED, **{key: PREDICTED[key] * factor}))) == []
    for factor in (1.151, 0.849):
        assert failed(compare(prediction, dict(PREDICTED, **{key: PREDICTED[key] * factor}))) == [key]


def test_nan_fails():
    assert failed(compare({"figures": PREDICTED}, dict(PREDICTED, settling_s=math.nan))) == ["settling_s"]


def test_missing_simulated_figure_fails():
    simulated = dict(PREDICTED)
    del simulated["span_v"]
    with pytest.raises(CheckError, match="no simulated span"):
        compare({"figures": PREDICTED}, simulated)


def test_missing_or_garbled_prediction_fails(tmp_path):
    with pytest.raises(CheckError, match="no prediction"):
        trimdac_check.read_prediction(tmp_path / "prediction.json")
    (tmp_path / "prediction.json").write_text(json.dumps({"bits": 6, "codes": 64, "taps": [], "load_f": 1e-12,
                                                          "figures": {"lsb_v": 4.7e-3}}))
    with pytest.raises(CheckError, match="not a readable prediction"):
        trimdac_check.read_prediction(tmp_path / "prediction.json")


def settling_wave(path, tau, step, final, lsb, start=trimdac_check.START_S):
    lines = []
    for index in range(4001):
        time = index * 40 * tau / 4000
        value = final - step if time < start else final - step * math.exp(-(time - start) / tau)
        lines.append(f"{time:.9e} {value:.9e} {time:.9e} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_settling_time_of_an_exponential(tmp_path):
    # a single pole settles to half an LSB after tau ln(step / (lsb / 2))
    tau, step, final, lsb = 2e-6, 0.3, 1.8, 4.7e-3
    settling_wave(tmp_path / "settling.txt", tau, step, final, lsb)
    times, outputs = trimdac_check.read_waveform(tmp_path / "settling.txt")
    found = trimdac_check.settling_time(times, outputs, [final, final], lsb)
    assert found == pytest.approx(tau * math.log(step / (lsb / 2)), rel=1e-3)


def test_unsettled_run_fails(tmp_path):
    settling_wave(tmp_path / "settling.txt", 2e-6, 0.3, 1.8, 4.7e-3)
    times, outputs = trimdac_check.read_waveform(tmp_path / "settling.txt")
    with pytest.raises(CheckError, match="still .* from its final value"):
        trimdac_check.settling_time(times, outputs, [1.9, 1.9], 4.7e-3)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("0 1.5 0\n")
    with pytest.raises(CheckError, match="does not hold time and voltage pairs"):
        trimdac_check.read_waveform(path)
    with pytest.raises(CheckError, match="no waveform"):
        trimdac_check.read_waveform(tmp_path / "absent.txt")


def linearity_run(folder, negative_offset=0.0, current="9.5e-07"):
    lines = []
    for code in range(64):
        positive = 1.5 + code * 4.7e-3
        negative = positive + (negative_offset if code == 20 else 0.0)
        lines.append(f" {code:.8e}  {positive:.8e}  {code:.8e}  {negative:.8e} ")
    (folder / "taps.txt").write_text("\n".join(lines) + "\n")
    return subprocess.CompletedProcess([], 0, f"string_current = {current}\n", "")


def test_linearity_run_is_read(tmp_path):
    outputs, fits, current = trimdac_check.read_linearity("nominal", tmp_path, linearity_run(tmp_path), 64)
    assert fits[0].lsb == pytest.approx(4.7e-3) and current == ["9.5e-07"]


def test_false_operating_point_fails(tmp_path):
    # a state where the two trees disagree cannot be the string's, since neither carries current
    with pytest.raises(CheckError, match="false operating point at code 20"):
        trimdac_check.read_linearity("seed_3", tmp_path, linearity_run(tmp_path, negative_offset=-2.1), 64)


def test_failed_run_fails(tmp_path):
    result = subprocess.CompletedProcess([], 1, "", "Error: singular matrix\n")
    with pytest.raises(CheckError, match="the nominal run failed"):
        trimdac_check.read_linearity("nominal", tmp_path, result, 64)


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'string_current = 1e-6'\n", "echo 'Error: no such vector'\n"])
def test_failed_ngspice_fails_the_prediction_test(sized_trimdac, tmp_path, monkeypatch, capsys, body):
    tools = fake_tool(tmp_path / "bin", "ngspice", body)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["predict", "trimdac", "--design", str(sized_trimdac)]) == 2
    assert capsys.readouterr().err.startswith("tansel: ")
