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
