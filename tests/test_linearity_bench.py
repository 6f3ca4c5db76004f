import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "trimdac" / "linearity.py"
LSB_V = 300e-3 / 63


def write_taps(folder, positive, negative):
    rows = [f"{code} {p:.9e} {code} {n:.9e}" for code, (p, n) in enumerate(zip(positive, negative))]
    (folder / "taps.txt").write_text("\n".join(rows) + "\n")


def ideal(base=1.5, lsb=LSB_V):
    return [base + code * lsb for code in range(64)]


def run(folder, *extra, bits="6"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(SCRIPT), "--bits", bits, "--nominal-span-mv", "300", *extra]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    return result, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_ideal_outputs(tmp_path):
    write_taps(tmp_path, ideal(), ideal(1.6))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6) and figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["span_mv"] == pytest.approx(300)


@pytest.mark.parametrize("moved", ["positive", "negative"])
def test_worst_of_both_outputs_in_either_order(tmp_path, moved):
    # 0.2 LSB on code 5 of one output and 0.3 LSB on code 40 of the other: the worst of the two
    # is 0.3 LSB in DNL and INL, whichever output carries it
    small, large = ideal(), ideal()
    small[5] += 0.2 * LSB_V
    large[40] -= 0.3 * LSB_V
    write_taps(tmp_path, *((large, small) if moved == "positive" else (small, large)))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dnl_lsb"] == pytest.approx(0.3) and figures["inl_lsb"] == pytest.approx(0.3)


@pytest.mark.parametrize("spans, expected", [((296e-3, 320e-3), 320), ((320e-3, 296e-3), 320),
                                             ((280e-3, 301e-3), 280), ((301e-3, 280e-3), 280)])
def test_span_furthest_from_nominal(tmp_path, spans, expected):
    write_taps(tmp_path, ideal(lsb=spans[0] / 63), ideal(lsb=spans[1] / 63))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["span_mv"] == pytest.approx(expected)


def test_short_sweep_fails(tmp_path):
    write_taps(tmp_path, ideal()[:63], ideal()[:63])
    result, figures = run(tmp_path)
    assert result.returncode == 1 and "holds 63 codes, 64 are expected" in result.stderr and not figures


def test_one_output_fails(tmp_path):
    (tmp_path / "taps.txt").write_text("".join(f"{code} {value:.9e}\n" for code, value in enumerate(ideal())))
    result, figures = run(tmp_path)
    assert result.returncode == 1 and "1 outputs, 2 are expected" in result.stderr and not figures


def test_missing_tap_file_fails(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 1 and "no tap file" in result.stderr and not figures
