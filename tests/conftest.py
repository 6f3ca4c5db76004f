import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def full_tables():
    folder = ROOT / "build" / "lut"
    needed = [folder / device / "tt.npz" for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5")]

    # CI builds every table before pytest; a bare pytest run builds the two tt tables it reads
    if not all(path.is_file() for path in needed):
        command = [sys.executable, "-m", "tansel.cli", "lut", "build", "--device", "nfet_g5v0d10v5",
                   "--device", "pfet_g5v0d10v5", "--corners", "tt", "--out", str(folder)]
        subprocess.run(command, cwd=ROOT, check=True)
    return folder


def fake_tool(folder, name, body):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture(scope="session")
def sizing_tables():
    folder = ROOT / "build" / "lut"
    needed = [folder / device / f"{corner}.npz" for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
              for corner in ("tt", "ss_hot", "ff_cold")]

    # CI builds every table before pytest; a bare pytest run builds the three corners that sizing reads
    if not all(path.is_file() for path in needed):
        command = [sys.executable, "-m", "tansel.cli", "lut", "build", "--device", "nfet_g5v0d10v5",
                   "--device", "pfet_g5v0d10v5", "--corners", "tt,ss,ff", "--out", str(folder)]
        subprocess.run(command, cwd=ROOT, check=True)
    return folder


@pytest.fixture(scope="session")
def sized_design(sizing_tables):
    folder = ROOT / "build" / "design" / "preamp"

    # CI sizes the preamp before pytest; a bare pytest run sizes it here
    if not (folder / "prediction.json").is_file():
        subprocess.run([sys.executable, "-m", "tansel.cli", "size", "preamp", "--spec", "specs/preamp.toml"],
                       cwd=ROOT, check=True)
    return folder


@pytest.fixture(scope="session")
def sized_trimdac(sizing_tables):
    folder = ROOT / "build" / "design" / "trimdac"

    # CI sizes the trim DAC before pytest; a bare pytest run sizes it here
    if not (folder / "prediction.json").is_file():
        subprocess.run([sys.executable, "-m", "tansel.cli", "size", "trimdac", "--bits", "6", "--range", "0.3"],
                       cwd=ROOT, check=True)
    return folder
