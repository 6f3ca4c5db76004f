import os
import re
import subprocess
from pathlib import Path


def library():
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


def run_deck(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def operating_points(folder, device, process, temp, length, biases, width=10):
    sign = -1 if device.startswith("pfet") else 1
    lines = ["single device operating points", f".lib {library()} {process}", f".temp {temp}"]
    prints = []
    for index, (vgs, vds, vsb) in enumerate(biases):
        lines += [
            f"vg{index} g{index} 0 {sign * vgs}",
            f"vd{index} d{index} 0 {sign * vds}",
            f"vb{index} b{index} 0 {-sign * vsb}",
            f"xm{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} w={width} l={length}",
        ]
        name = f"@m.xm{index}.msky130_fd_pr__{device}"
        prints.append(f"print {name}[id] {name}[gm] {name}[gds]")
    lines += [".control", "op", *prints, ".endc", ".end"]

    result = run_deck(folder, "op.sp", lines)
    found = re.findall(r"@m\.xm(\d+)\.\S+\[(id|gm|gds)\] = (\S+)", result.stdout)
    assert result.returncode == 0 and len(found) == 3 * len(biases), result.stdout + result.stderr
    points = [{} for _ in biases]
    for index, name, value in found:
        points[int(index)][name] = abs(float(value)) / width
    return points


def gate_capacitance(folder, device, process, temp, length, vgs, vds, width=10, frequency=1e6):
    sign = -1 if device.startswith("pfet") else 1
    lines = [
        "gate capacitance from the gate current",
        f".lib {library()} {process}",
        f".temp {temp}",
        f"vg g 0 {sign * vgs} ac 1",
        f"vd d 0 {sign * vds}",
        f"xm1 d g 0 0 sky130_fd_pr__{device} w={width} l={length}",
        ".control",
        f"ac lin 1 {frequency} {frequency}",
        f"print imag(i(vg))/(2*pi*{frequency})",
        ".endc",
        ".end",
    ]
    result = run_deck(folder, "ac.sp", lines)
    found = re.findall(r"\) = (\S+)", result.stdout)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return abs(float(found[0])) / width
