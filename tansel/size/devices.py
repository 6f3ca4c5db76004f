from dataclasses import dataclass, field

import numpy as np

from tansel.errors import TanselError
from tansel.lut.table import MIN_FINGER_UM, BiasOutOfRange

DEVICES = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}
GRID_UM = 0.05
MAX_FINGER_UM = 12.0

# how the prediction test holds a device
SATURATED = "saturated"
SWITCH = "switch"
RULE = "rule"
OFF = "off"
CAPACITOR = "capacitor"


class SizingError(TanselError):
    pass


@dataclass
class Mos:
    name: str
    kind: str
    nets: tuple
    finger: float
    length: float
    fingers: int = 1
    role: str = SATURATED
    note: str = ""

    @property
    def width(self):
        return self.finger * self.fingers


@dataclass
class Resistor:
    name: str
    variant: str
    nets: tuple
    length: float
    note: str = ""


@dataclass
class Group:
    comment: list
    devices: list = field(default_factory=list)


def on_grid(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 4)


def fingers_for(width, largest=MAX_FINGER_UM):
    count = max(1, int(np.ceil(width / largest - 1e-9)))
    finger = on_grid(width / count)
    if finger < MIN_FINGER_UM:
        finger = MIN_FINGER_UM
    return finger, count


class Operating:
    def __init__(self, library, corner):
        self.library = library
        self.corner = corner

    def table(self, kind):
        return self.library.table(DEVICES[kind], self.corner)

    def point(self, device, vgs, vds, vsb=0.0, narrow=False):
        # per-micrometre figures scaled by the drawn width; a narrow device is an estimate only
        if device.finger < MIN_FINGER_UM - 1e-9 and not narrow:
            raise SizingError(f"{device.name}: a finger of {device.finger:g} um is narrower than "
                              f"{MIN_FINGER_UM:g} um, which the tables do not hold")
        point = self.table(device.kind).at_vgs(device.length, vgs, vds, vsb)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
            point[name] *= device.width
        return point

    def vgs_for_current(self, device, current, vds, vsb=0.0, narrow=False):
        table = self.table(device.kind)
        curves = table.curves(device.length, vds, vsb, ("id",))
        density = np.maximum(curves["id"], 1e-30)
        wanted = current / device.width
        if not density[0] < wanted < density[-1]:
            raise BiasOutOfRange(f"{device.name}: {current * 1e6:.3g} uA is outside what {device.width:g}/"
                                 f"{device.length:g} um carries at {self.corner}")
        upper = int(np.searchsorted(density, wanted))
        lower = upper - 1
        weight = np.log(wanted / density[lower]) / np.log(density[upper] / density[lower])
        return float(table.vgs[lower] + weight * (table.vgs[upper] - table.vgs[lower]))

    def diode(self, device, current, vsb=0.0, narrow=False):
        vgs = 1.0
        for _ in range(30):
            updated = self.vgs_for_current(device, current, vgs, vsb, narrow)
            if abs(updated - vgs) < 1e-6:
                break
            vgs = updated
        return self.point(device, vgs, vgs, vsb, narrow)

    def at_current(self, device, current, vds, vsb=0.0):
        vgs = self.vgs_for_current(device, current, vds, vsb)
        return self.point(device, vgs, vds, vsb)

    def density_for_gm_id(self, kind, length, gm_id, vds, vsb=0.0):
        point = self.table(kind).at_gm_id(length, gm_id, vds, vsb)
        return point["id"]

    def switch_conductance(self, device, vgs, vsb):
        return self.table(device.kind).switch_gds(device.length, vgs, vsb) * device.width


def bisect(function, low, high, steps=80):
    # root of a function that changes sign once between low and high, in the logarithm
    f_low, f_high = function(low), function(high)
    if np.sign(f_low) == np.sign(f_high):
        raise SizingError("no root in the bracket")
    for _ in range(steps):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if np.sign(f_middle) == np.sign(f_low):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high / low < 1 + 1e-7:
            break
    return float(np.sqrt(low * high))
