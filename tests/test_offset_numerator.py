import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))

import corner_sweep  # noqa: E402
from tansel.spice import SpiceError, run_deck  # noqa: E402

SHIFT_UV = 20.0
SEED = 1
OUTPUTS = "xdut vdd 0 inp inn common drvp drvn outp outn clk preamp"
LOADS = ("cp outp 0 1p", "cn outn 0 1p")


def shifted_deck(shift_uv):
    # Add the known voltage between the output chopper and the measured node, where chopping
    # cannot remove it, so that the residue must move by exactly that voltage.
    text = (ROOT / "benches" / "preamp" / "offset.sp").read_text()
    for line in (OUTPUTS, *LOADS):
        if text.count(line + "\n") != 1:
            raise SpiceError(f"the offset bench no longer holds the line '{line}' once")
    text = text.replace(OUTPUTS, OUTPUTS.replace("outp outn", "chopp chopn"))
    text = text.replace(LOADS[0], "cp chopp 0 1p").replace(LOADS[1], "cn chopn 0 1p")
    text = text.replace(".tran ", f"vshift outp chopp dc {shift_uv}u\nvlink outn chopn dc 0\n.tran ", 1)
    title, body = text.split("\n", 1)
    header = corner_sweep.header("tt", 27, 3.3).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return f"{title}\n{header}.option seed={SEED}\n{body}"


def residue(folder, shift_uv):
    result = run_deck(folder, "run.sp", shifted_deck(shift_uv))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    found = dict(re.findall(r"^(residue_uv|gain_chopped)\s+=\s+(\S+)\s*$", log, re.M))
    if result.returncode or re.search(r"^\s*Error", log, re.M) or len(found) != 2:
        raise SpiceError(f"the offset run with {shift_uv} uV added failed, see {folder / 'run.log'}")
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("offset_numerator")
    with ThreadPoolExecutor(2) as pool:
        plain, shifted = pool.map(lambda shift: residue(root / f"shift_{shift:g}", shift), (0.0, SHIFT_UV))
    return plain, shifted


def test_added_voltage_moves_the_residue_by_itself(runs):
    plain, shifted = runs
    change = shifted["residue_uv"] - plain["residue_uv"]
    print(f"residue_uv {plain['residue_uv']:.4g} without and {shifted['residue_uv']:.4g} with {SHIFT_UV:g} uV")
    assert change == pytest.approx(SHIFT_UV, rel=0.05)


def test_added_voltage_leaves_the_chopped_gain(runs):
    plain, shifted = runs
    assert shifted["gain_chopped"] == pytest.approx(plain["gain_chopped"], rel=0.01)


def test_deck_without_the_output_line_is_refused(monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "OUTPUTS", "xdut vdd 0 inp inn common drvp drvn out1 out2 clk preamp")
    with pytest.raises(SpiceError, match="no longer holds"):
        shifted_deck(SHIFT_UV)
