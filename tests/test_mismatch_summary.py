import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "studies" / "mismatch_summary.py"


def write_run(folder, samples, post=None, corner="tt"):
    for number, lines in samples.items():
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text("residue  =  -1.7e-05 from=  6e-06 to=  1.6e-05\n" + "\n".join(lines) + "\n")
        if post:
            (sample / "post.log").write_text(post[number] + "\n")
    return folder


def summarise(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result, {line.split(":")[0]: line for line in result.stdout.splitlines()}


@pytest.mark.parametrize("first, second", [("2.0", "5.0"), ("5.0", "2.0")])
def test_extremes_in_both_orders(tmp_path, first, second):
    folder = write_run(tmp_path / "run", {1: [f"vos_uv = {first}"], 2: [f"vos_uv = {second}"], 3: ["vos_uv = 3.5"]})
    result, lines = summarise(folder)
    assert result.returncode == 0, result.stderr
    low, high = ("1", "2") if first == "2.0" else ("2", "1")
    assert (f"vos_uv: 3 samples, mean 3.5, sigma 1.5, least 2 (sample {low}), greatest 5 (sample {high})"
            == lines["vos_uv"])


def test_post_log_figures_are_read(tmp_path):
    folder = write_run(tmp_path / "run", {1: ["gain_chopped = 9"], 2: ["gain_chopped = 10"]},
                       {1: "vos_uv = 1", 2: "vos_uv = 3"})
    result, lines = summarise(folder)
    assert result.returncode == 0, result.stderr
    assert lines["vos_uv"].startswith("vos_uv: 2 samples, mean 2,")


@pytest.mark.parametrize("first, second, sample", [("1.0", "1.5", 2), ("1.5", "1.0", 1)])
def test_largest_change_in_both_orders(tmp_path, first, second, sample):
    clean = write_run(tmp_path / "a", {1: ["residue_uv = 10"], 2: ["residue_uv = 20"]})
    tight = write_run(tmp_path / "b", {1: [f"residue_uv = {10 + float(first)}"],
                                       2: [f"residue_uv = {20 + float(second)}"]})
    result, lines = summarise(clean, "--against", tight)
    assert result.returncode == 0, result.stderr
    assert lines["residue_uv"].endswith(f"largest change 1.5 (sample {sample})")


@pytest.mark.parametrize("samples, message", [
    ({1: ["vos_uv = 1"], 2: ["gain_chopped = 9"]}, "printed no"),
    ({1: ["vos_uv = 1"], 2: ["vos_uv = 1.2x"]}, "unreadable figure line"),
    ({1: ["vos_uv = 1"], 2: ["vos_uv = nan"]}, "vos_uv is nan"),
    ({}, "no tt_sample_N folders"),
])
def test_unusable_run_fails(tmp_path, samples, message):
    folder = write_run(tmp_path / "run", samples)
    folder.mkdir(exist_ok=True)
    result, lines = summarise(folder)
    assert result.returncode == 1 and message in result.stderr


def test_runs_of_different_samples_fail(tmp_path):
    clean = write_run(tmp_path / "a", {1: ["residue_uv = 10"], 2: ["residue_uv = 20"]})
    other = write_run(tmp_path / "b", {1: ["residue_uv = 10"]})
    result, lines = summarise(clean, "--against", other)
    assert result.returncode == 1 and "different samples" in result.stderr


def test_corner_reads_only_its_own_samples(tmp_path):
    folder = write_run(tmp_path / "run", {1: ["dnl_lsb = 0.05"], 2: ["dnl_lsb = 0.07"]}, corner="ss_hot")
    write_run(tmp_path / "run", {1: ["dnl_lsb = 0.5"]}, corner="ss_hot_extra")
    result, lines = summarise(folder, "--corner", "ss_hot")
    assert result.returncode == 0, result.stderr
    assert lines["dnl_lsb"].startswith("dnl_lsb: 2 samples, mean 0.06,")
    result, lines = summarise(folder)
    assert result.returncode == 1 and "no tt_sample_N folders" in result.stderr
