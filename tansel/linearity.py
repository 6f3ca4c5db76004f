import math
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError


class LinearityError(TanselError):
    pass


@dataclass(frozen=True)
class Linearity:
    lsb: float
    span: float
    dnl: tuple
    inl: tuple

    @property
    def worst_dnl(self):
        return max(abs(value) for value in self.dnl)

    @property
    def worst_inl(self):
        return max(abs(value) for value in self.inl)


def endpoint_fit(taps):
    values = [float(value) for value in taps]
    if len(values) < 2:
        raise LinearityError(f"{len(values)} tap voltages, at least 2 are needed")
    if not all(math.isfinite(value) for value in values):
        raise LinearityError("a tap voltage is not a finite number")

    # endpoint fit: the line through the first and last code
    span = values[-1] - values[0]
    lsb = span / (len(values) - 1)
    if lsb == 0:
        raise LinearityError("the first and last tap are equal, so the LSB is zero")
    dnl = tuple((values[code + 1] - values[code]) / lsb - 1 for code in range(len(values) - 1))
    inl = tuple((values[code] - values[0]) / lsb - code for code in range(len(values)))
    return Linearity(lsb, span, dnl, inl)


def read_rows(path, what):
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"no {what} at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise LinearityError(f"{path}:{number}: unreadable line: {line.strip()}") from None
    return rows


def read_taps(path, codes):
    rows = read_rows(path, "tap file")
    if len(rows) != codes:
        raise LinearityError(f"{path} holds {len(rows)} codes, {codes} are expected")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise LinearityError(f"{path} does not hold pairs of code and voltage columns on every line")
    for row in rows:
        codes_read = row[0::2]
        if any(abs(code - codes_read[0]) > 1e-6 for code in codes_read):
            raise LinearityError(f"{path}: the code columns disagree on one line")
    sweep = [row[0] for row in rows]
    if any(abs(value - code) > 1e-3 for code, value in enumerate(sweep)):
        raise LinearityError(f"{path}: the sweep does not run through the codes 0 to {codes - 1} in steps of 1")
    return [[row[column] for row in rows] for column in range(1, width, 2)]
