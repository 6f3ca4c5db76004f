import zipfile
from pathlib import Path

import numpy as np

from tansel.errors import TanselError
from tansel.lut.sweep import PER_WIDTH, QUANTITIES

MIN_FINGER_UM = 4.0
LOG_INTERPOLATED = ("id", "gm", "gds", "gmb")
AXES = ("length", "vgs", "vds", "vsb", "noise_vgs", "noise_frequency")
NOISE_KEYS = ("noise", "noise_vgs", "noise_vds", "noise_vsb", "noise_frequency")


class TableError(TanselError):
    pass


class NoTable(TableError):
    pass


class GarbledTable(TableError):
    pass


class OffGridLength(TableError):
    pass


class OffGridFrequency(TableError):
    pass


class BiasOutOfRange(TableError):
    pass


class GmIdOutOfRange(TableError):
    pass


class NarrowFinger(TableError):
    pass


class SwitchByGmId(TableError):
    pass


class NoNoise(TableError):
    pass


def bracket(axis, value, name):
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise BiasOutOfRange(f"{name} = {value:g} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, float(np.clip(weight, 0, 1))


def blend(low, high, weight, logarithmic):
    if logarithmic:
        low, high = np.maximum(low, 1e-300), np.maximum(high, 1e-300)
        return np.exp((1 - weight) * np.log(low) + weight * np.log(high))
    return (1 - weight) * low + weight * high


class Table:
    def __init__(self, arrays, path):
        self.path = Path(path)
        self.arrays = arrays
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.lengths = arrays["length"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        self.has_noise = all(key in arrays for key in NOISE_KEYS)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise NoTable(f"no table at {path}")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise GarbledTable(f"{path} is not a readable table: {error}") from None

        required = QUANTITIES + ("length", "vgs", "vds", "vsb", "device", "corner")
        missing = [key for key in required if key not in arrays]
        if missing:
            raise GarbledTable(f"{path} lacks {', '.join(missing)}")
        shape = (len(arrays["length"]), len(arrays["vsb"]), len(arrays["vds"]), len(arrays["vgs"]))
        for key in QUANTITIES:
            if arrays[key].shape != shape or not np.all(np.isfinite(arrays[key])):
                raise GarbledTable(f"{path}: {key} is not a finite array of shape {shape}")
        if "noise" in arrays:
            noise_shape = (shape[0], len(arrays["noise_vgs"]), len(arrays["noise_frequency"]))
            if arrays["noise"].shape != noise_shape or not np.all(np.isfinite(arrays["noise"])):
                raise GarbledTable(f"{path}: noise is not a finite array of shape {noise_shape}")
        return cls(arrays, path)

    def length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
        if len(matches) != 1:
            grid = " ".join(f"{value:g}" for value in self.lengths)
            raise OffGridLength(f"L = {length:g} um is not on the table's grid ({grid} um)")
        return int(matches[0])

    def curves(self, length, vds, vsb, names=QUANTITIES):
        index = self.length_index(length)
        d0, d1, dw = bracket(self.vds, vds, "VDS")
        b0, b1, bw = bracket(self.vsb, vsb, "VSB")
        curves = {}
        for name in names:
            data = self.arrays[name][index]
            logarithmic = name in LOG_INTERPOLATED
            at_b0 = blend(data[b0, d0], data[b0, d1], dw, logarithmic)
            at_b1 = blend(data[b1, d0], data[b1, d1], dw, logarithmic)
            curves[name] = blend(at_b0, at_b1, bw, logarithmic)
        return curves

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        curves = self.curves(length, vds, vsb)
        g0, g1, gw = bracket(self.vgs, vgs, "VGS")
        point = {name: float(blend(curves[name][g0], curves[name][g1], gw, name in LOG_INTERPOLATED))
                 for name in QUANTITIES}
        point.update(vgs=float(vgs), vds=float(vds), vsb=float(vsb), length=float(length))
        point["gm_id"] = point["gm"] / point["id"] if point["id"] > 0 else 0.0
        return point

    def vgs_for_gm_id(self, length, gm_id, vds, vsb=0.0):
        if vds < self.vds[1]:
            raise SwitchByGmId(f"VDS = {vds:g} V is below {self.vds[1]:g} V: a switch is read by its "
                               "gds (switch_gds), never by gm/ID")
        curves = self.curves(length, vds, vsb)
        ratio = curves["gm"] / np.maximum(curves["id"], 1e-300)

        # take the crossing nearest strong inversion, since gm/ID is flat and noisy in weak inversion
        above = np.flatnonzero(ratio >= gm_id)
        if len(above) == 0 or ratio[-1] > gm_id:
            raise GmIdOutOfRange(f"gm/ID = {gm_id:g} /V is outside {ratio[-1]:.3g} to {ratio.max():.3g} /V "
                                 f"for {self.device} at L = {length:g} um, {self.corner}")
        index = int(above[-1])
        if index == len(ratio) - 1:
            return float(self.vgs[index])

        # gm and ID are interpolated in their logarithm, so log(gm/ID) is linear between grid points
        weight = np.log(ratio[index] / gm_id) / np.log(ratio[index] / ratio[index + 1])
        return float(self.vgs[index] + weight * (self.vgs[index + 1] - self.vgs[index]))

    def at_gm_id(self, length, gm_id, vds, vsb=0.0):
        vgs = self.vgs_for_gm_id(length, gm_id, vds, vsb)
        return self.at_vgs(length, vgs, vds, vsb)

    def switch_gds(self, length, vgs, vsb=0.0):
        index = self.length_index(length)
        b0, b1, bw = bracket(self.vsb, vsb, "VSB")
        g0, g1, gw = bracket(self.vgs, vgs, "VGS")
        data = self.arrays["gds"][index][:, 0]
        at_b0 = blend(data[b0, g0], data[b0, g1], gw, True)
        at_b1 = blend(data[b1, g0], data[b1, g1], gw, True)
        return float(blend(at_b0, at_b1, bw, True))

    def noise(self, length, frequency, gm_id=None, vgs=None):
        if not self.has_noise:
            raise NoNoise(f"{self.path} holds no noise arrays")
        index = self.length_index(length)
        frequencies = self.arrays["noise_frequency"]
        matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
        if len(matches) != 1:
            grid = " ".join(f"{value:g}" for value in frequencies)
            raise OffGridFrequency(f"{frequency:g} Hz is not one of the table's noise frequencies ({grid} Hz)")
        vds, vsb = float(self.arrays["noise_vds"]), float(self.arrays["noise_vsb"])
        if (gm_id is None) == (vgs is None):
            raise TanselError("give either gm_id or vgs for a noise lookup")
        if vgs is None:
            vgs = self.vgs_for_gm_id(length, gm_id, vds, vsb)
        g0, g1, gw = bracket(self.arrays["noise_vgs"], vgs, "VGS")
        density = self.arrays["noise"][index, :, int(matches[0])]
        return float(blend(density[g0], density[g1], gw, True))


def scale(point, width, fingers=1):
    if width / fingers < MIN_FINGER_UM:
        raise NarrowFinger(f"a finger of {width / fingers:g} um is narrower than {MIN_FINGER_UM:g} um; "
                           "the tables do not hold narrow devices")
    sized = dict(point)
    for name in PER_WIDTH:
        sized[name] = point[name] * width
    sized.update(width=float(width), fingers=int(fingers))
    return sized


class Library:
    def __init__(self, folder="build/lut"):
        self.folder = Path(folder)
        self.tables = {}

    def table(self, device, corner):
        key = (device, corner)
        if key not in self.tables:
            path = self.folder / device / f"{corner}.npz"
            if not path.is_file():
                raise NoTable(f"no table of {device} at corner {corner} in {self.folder}")
            table = Table.load(path)
            if (table.device, table.corner) != key:
                raise GarbledTable(f"{path} holds {table.device} at {table.corner}")
            self.tables[key] = table
        return self.tables[key]
