import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError

UNITS = {
    "um": {"um": 1.0},
    "/V": {"/V": 1.0},
    "V": {"V": 1.0, "mV": 1e-3},
    "A": {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3},
    "ohm": {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6},
    "F": {"fF": 1e-15, "pF": 1e-12},
    "Hz": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6},
    "s": {"ns": 1e-9, "us": 1e-6, "ms": 1e-3},
    "V/rtHz": {"nV/rtHz": 1e-9},
    "dB": {"dB": 1.0},
    "": {"": 1.0},
}


@dataclass(frozen=True)
class Key:
    unit: str
    low: float
    high: float
    about: str


# every key of specs/preamp.toml, with its unit and the range that the sizing accepts
KEYS = {
    "pair": {
        "gm_id": Key("/V", 5, 25, "gm/ID of the input devices at tt"),
        "length": Key("um", 0.5, 20, "L of the input pair and its replica"),
        "fingers": Key("", 4, 64, "fingers of each input device"),
        "noise_target": Key("V/rtHz", 1e-9, 100e-9, "input-referred noise at 100 kHz that the sizing aims for at ss_hot"),
    },
    "chopping": {
        "loss": Key("dB", 0, 3, "the chopped gain's loss against the static gain, added to the middle of the gain "
                                "row that the sizing aims at"),
    },
    "bias": {
        "tail_ratio": Key("", 2, 64, "tail current over the reference current"),
        "beta_ratio": Key("", 2, 16, "width of the resistor-side device over the replica in the constant-gm loop"),
        "pmos_length": Key("um", 0.5, 20, "L of the PMOS mirror: reference diode, tail, load and CMFB sources"),
        "pmos_gm_id": Key("/V", 3, 25, "gm/ID of the PMOS mirror at tt"),
        "nmos_length": Key("um", 0.5, 20, "L of the NMOS mirror of the constant-gm loop"),
        "nmos_gm_id": Key("/V", 3, 25, "gm/ID of the NMOS mirror at tt"),
    },
    "loads": {
        "length": Key("um", 0.5, 20, "L of the fixed loads and their reference"),
        "gm_id": Key("/V", 2, 25, "gm/ID of the fixed loads at tt"),
        "fixed_share": Key("", 0.5, 0.95, "share of the input device's current carried by the fixed load"),
        "degeneration": Key("ohm", 0, 200e3, "source resistor of each fixed load"),
        "control_length": Key("um", 0.5, 20, "L of the loads controlled by the CMFB and of the mirror diode"),
        "control_gm_id": Key("/V", 2, 25, "gm/ID of the controlled loads at tt"),
        "control_degeneration": Key("ohm", 0, 200e3, "source resistor of each controlled load"),
    },
    "cmfb": {
        "tail_ratio": Key("", 1, 8, "CMFB tail current over the reference current"),
        "pair_length": Key("um", 0.5, 20, "L of the CMFB pair"),
        "pair_gm_id": Key("/V", 3, 25, "gm/ID of the CMFB pair at balance, tt"),
        "divider_current": Key("A", 0.1e-6, 20e-6, "current of the divider across vdd at tt"),
        "setpoint": Key("", 0.3, 0.45, "the outputs' common mode over vdd, the divider's lower tap"),
        "diode_width": Key("um", 0.42, 4, "width of the mirror diode, by rule, at the controlled loads' L"),
        "reference_capacitance": Key("F", 10e-15, 5e-12, "gate capacitance on each of the divider's two taps, at "
                                                         "the loads' L"),
    },
    "output_switch": {
        "ron": Key("ohm", 100, 20e3, "resistance of a closed transmission gate at the output common mode, ss_hot"),
        "nfet_length": Key("um", 1, 20, "L of the switch nfets, at least 1 um so that .noise stays finite"),
        "pfet_length": Key("um", 0.5, 20, "L of the switch pfets"),
        "pfet_ratio": Key("", 0.5, 8, "pfet width over nfet width"),
        "pfet_finger": Key("um", 4, 12, "largest finger of the switch pfets"),
    },
    "drive_switch": {
        "nfet_width": Key("um", 0.42, 20, "pull-down width, sized by rule"),
        "pfet_width": Key("um", 0.42, 40, "pull-up width, sized by rule"),
        "length": Key("um", 0.5, 4, "L of the four drive switches"),
        "slew_resistance": Key("ohm", 1e3, 1e6, "res_xhigh_po_0p35 between each drive line and its switches, by rule"),
    },
    "drive_short": {
        "nfet_width": Key("um", 0.42, 20, "width of the nfets of the drive short and of the hold at ref, by rule"),
        "pfet_width": Key("um", 0.42, 40, "width of their pfets, by rule"),
        "length": Key("um", 0.5, 4, "L of all four"),
    },
    "reset_switch": {
        "width": Key("um", 0.42, 10, "width of each pfet that resets a sense node to vcm, by rule"),
        "length": Key("um", 0.5, 4, "L of the reset switches"),
        "common_mode_low": Key("V", 0.5, 2.0, "least vcm at which the on-resistance is predicted"),
        "common_mode_high": Key("V", 0.5, 2.0, "greatest vcm at which the on-resistance is predicted"),
    },
    "bench": {
        "input_common_mode": Key("V", 0.5, 2.0, "common mode of inp and inn"),
        "output_load": Key("F", 0, 10e-12, "capacitance on each output"),
        "bridge_capacitance": Key("F", 1e-15, 10e-12, "rest capacitance of each bridge half"),
        "bridge_change": Key("F", 1e-18, 1e-12, "change of each bridge half at 1 g"),
        "clock": Key("Hz", 1e3, 100e6, "chopper clock"),
    },
}
WHOLE = {("pair", "fingers"), ("bias", "tail_ratio"), ("bias", "beta_ratio"), ("cmfb", "tail_ratio")}

# every key of specs/trimdac.toml
TRIMDAC_KEYS = {
    "string": {
        "limit_share": Key("", 0.1, 1, "share of the DNL and INL limits that the predicted worst of the limits' "
                                       "samples may reach at each corner"),
    },
    "switch": {
        "length": Key("um", 0.5, 4, "L of the tree's nfets and pfets"),
        "pfet_ratio": Key("", 0.5, 4, "pfet width over nfet width in each transmission gate"),
        "resistance_share": Key("", 0.01, 1, "largest share of a tap's source resistance that the closed tree "
                                             "adds at each corner"),
    },
    "inverter": {
        "nfet_width": Key("um", 0.42, 10, "pull-down width of the code inverters, by rule"),
        "pfet_width": Key("um", 0.42, 20, "pull-up width of the code inverters, by rule"),
        "length": Key("um", 0.5, 4, "L of the code inverters"),
    },
    "bench": {
        "output_load": Key("F", 0.1e-12, 10e-12, "capacitance on each output"),
        "settling_time": Key("s", 1e-6, 1e-3, "longest settling of a full-scale code step to half an LSB, at "
                                              "each corner"),
    },
}


class SpecError(TanselError):
    pass


def quantity(text, key, where):
    units = UNITS[key.unit]
    if key.unit == "":
        if isinstance(text, bool) or not isinstance(text, (int, float)):
            raise SpecError(f"{where} = {text!r} must be a bare number")
        return float(text)
    if not isinstance(text, str):
        raise SpecError(f"{where} = {text!r} needs a unit, one of {', '.join(units)}")
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(\S+)\s*", text)
    if not match:
        raise SpecError(f"{where} = '{text}' is not a number followed by a unit")
    if match.group(2) not in units:
        raise SpecError(f"{where} = '{text}' has the wrong unit; use one of {', '.join(units)}")
    return float(match.group(1)) * units[match.group(2)]


def load(path, keys=KEYS, whole=WHOLE):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no spec file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not readable TOML: {error}") from None

    unknown = [f"[{section}]" for section in data if section not in keys]
    unknown += [f"{section}.{name}" for section, table in data.items() if section in keys
                and isinstance(table, dict) for name in table if name not in keys[section]]
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [f"{section}.{name}" for section, table in keys.items() for name in table
               if not isinstance(data.get(section), dict) or name not in data[section]]
    if missing:
        raise SpecError(f"{path}: missing key {', '.join(missing)}")

    values = {}
    for section, table in keys.items():
        for name, key in table.items():
            where = f"{path}: {section}.{name}"
            value = quantity(data[section][name], key, where)
            if not key.low <= value <= key.high:
                raise SpecError(f"{where} = {data[section][name]} is outside {key.low:g} to {key.high:g} "
                                f"{key.unit or ''}".rstrip())
            if (section, name) in whole and value != int(value):
                raise SpecError(f"{where} = {data[section][name]} must be a whole number")
            values[section, name] = value
    return values


def read_limits(path, project=None):
    rows = {}
    for source in [path] + ([project] if project else []):
        source = Path(source)
        if not source.is_file():
            raise SpecError(f"no limits file at {source}")
        try:
            data = tomllib.loads(source.read_text())
            rows.update({row["name"]: row for row in data.get("spec", [])})
        except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise SpecError(f"{source} has no readable [[spec]] rows: {error}") from None
    wanted = {"gain": ("min", "max"), "noise": ("max",), "bandwidth": ("min",), "supply_current": ("max",)}
    if project:
        wanted.update({"cmfb_phase_margin": ("min",), "cmfb_phase_margin_unloaded": ("min",),
                       "sensor_sensitivity": ("min",)})
    for name, bounds in wanted.items():
        if name not in rows or any(bound not in rows[name] for bound in bounds):
            raise SpecError(f"{path} lacks the row {name} with {' and '.join(bounds)}")
    return rows


def read_linearity_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no limits file at {path}")
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SpecError(f"{path} has no readable [[spec]] rows: {error}") from None
    limits = {}
    for name in ("dnl", "inl"):
        row = rows.get(name, {})
        if not isinstance(row.get("max"), (int, float)) or not isinstance(row.get("samples"), int):
            raise SpecError(f"{path} lacks the row {name} with max and samples")
        limits[name] = float(row["max"])
        limits[f"{name}_samples"] = row["samples"]
    if limits["dnl_samples"] != limits["inl_samples"]:
        raise SpecError(f"{path}: the dnl and inl rows draw different sample counts")
    return {"dnl": limits["dnl"], "inl": limits["inl"], "samples": limits["dnl_samples"]}
