import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
NEEDED = ("residue_uv", "gain_chopped", "resolution_uv", "static_uv", "static_gain")

# Clamp a collapsed gain here, so that a dead chopper gives a finite, failing offset and not a
# division by zero.
GAIN_FLOOR = 1e-6


class OffsetError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in NEEDED:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"unreadable figure line: {line.strip()}") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise OffsetError(f"the run printed no {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise OffsetError(f"the run printed {', '.join(bad)} as a non-finite number")
    return figures


def input_offset(residue_uv, gain_chopped, resolution_uv):
    if resolution_uv <= 0:
        raise OffsetError(f"the averaging resolution {resolution_uv} uV is not positive")
    return max(abs(residue_uv), resolution_uv) / max(abs(gain_chopped), GAIN_FLOOR)


def static_offset(static_uv, static_gain):
    return static_uv / max(abs(static_gain), GAIN_FLOOR)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OffsetError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise OffsetError(f"no run log at {log}")
    figures = read_figures(log.read_text(errors="replace"))
    print(f"vos_uv = {input_offset(figures['residue_uv'], figures['gain_chopped'], figures['resolution_uv']):.6g}")
    print(f"vos_static_uv = {static_offset(figures['static_uv'], figures['static_gain']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
