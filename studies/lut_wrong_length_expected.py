import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel.lut.table import Library  # noqa: E402
from tansel.size.devices import DEVICES  # noqa: E402


def lower(table, length):
    index = table.length_index(length)
    return float(table.lengths[max(index - 1, 0)])


def main():
    prediction = json.loads((ROOT / "build" / "design" / "preamp" / "prediction.json").read_text())
    widths = {}
    for line in (ROOT / "build" / "design" / "preamp" / "preamp.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in prediction["devices"]:
            values = dict(word.split("=") for word in words if "=" in word)
            widths[words[0]] = (float(values["w"]) * int(values.get("m", 1)), float(values["l"]))
    library = Library(ROOT / "build" / "lut")

    # read each held device at its predicted current density, once at its own L and once at the
    # next shorter one, as the lut_wrong_length patch would
    print(f"{'device':8} {'L':>5} {'read at':>7} {'gm':>8} {'VGS mV':>8} {'gds':>8}")
    for name, device in prediction["devices"].items():
        if device["role"] != "saturated":
            continue
        width, length = widths[name]
        table = library.table(DEVICES[device["kind"]], "tt")
        wrong = lower(table, length)
        density = device["id"] / width
        points = []
        for read in (length, wrong):
            curve = table.curves(read, device["vds"], device["vsb"], ("id",))["id"]
            vgs = float(np.interp(np.log(density), np.log(curve), table.vgs))
            points.append(table.at_vgs(read, vgs, device["vds"], device["vsb"]))
        right, moved = points
        print(f"{name:8} {length:5g} {wrong:7g} {(moved['gm'] / right['gm'] - 1) * 100:+7.1f}% "
              f"{(moved['vgs'] - right['vgs']) * 1e3:+8.1f} {(moved['gds'] / right['gds'] - 1) * 100:+7.1f}%")


if __name__ == "__main__":
    main()
