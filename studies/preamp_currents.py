import re
import sys
import tempfile
from pathlib import Path

from corner_sweep import header, run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel import netlist  # noqa: E402

CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 3.0)}


def probe(device, parameter):
    kind = netlist.MOS_MODELS[device.model]
    return f"@m.xdut.xcore.{device.name}.msky130_fd_pr__{kind}_g5v0d10v5[{parameter}]"


def currents(corner, devices):
    process, temp, vdd = CORNERS[corner]
    lines = [header(process, temp, vdd), "xdut vdd 0 inp inn common drvp drvn outp outn clk preamp",
             f"vdd vdd 0 {vdd}", f"vclk clk 0 {vdd}", "vip inp 0 1.3", "vin inn 0 1.3", "vcm common 0 1.3",
             ".option noopiter gminsteps=0 srcsteps=0", ".control", "op"]
    lines += [f"print {probe(device, parameter)}" for device in devices for parameter in ("id", "gm")]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        result = run_deck(folder, "currents.sp", "device currents\n" + "\n".join(lines) + "\n")
    found = {(name, parameter): abs(float(value)) for name, parameter, value in
             re.findall(r"@m\.xdut\.xcore\.(\S+)\.msky130\S+\[(id|gm)\] = (\S+)", result.stdout)}
    if result.returncode != 0 or len(found) != 2 * len(devices):
        sys.exit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return found


def main():
    subcircuits = netlist.parse(ROOT / "design" / "preamp" / "preamp.spice")
    devices = [device for device in netlist.flatten(subcircuits, "preamp_core")
               if device.kind != "res" and not device.name.startswith("xclock.")]
    table = {corner: currents(corner, devices) for corner in CORNERS}
    print(f"{'device':8} {'W/L x m':>14} {'tt uA':>7} {'ss_hot uA':>9} {'tt uS':>7} {'ss_hot uS':>9}")
    for device in devices:
        size = f"{device.w:g}/{device.l:g} x {device.fingers}"
        print(f"{device.name:8} {size:>14}", *(f"{table[corner][device.name, 'id'] * 1e6:{width}.2f}"
                                                for corner, width in (("tt", 7), ("ss_hot", 9))),
              *(f"{table[corner][device.name, 'gm'] * 1e6:{width}.1f}" for corner, width in (("tt", 7), ("ss_hot", 9))))


if __name__ == "__main__":
    main()
