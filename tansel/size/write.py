import json
import math

from tansel.size.devices import CAPACITOR, Mos, OFF, RULE, SATURATED, SWITCH

PORTS = "vdd vss inp inn vcm drvp drvn outp outn clk"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
ROLES = {SATURATED: "held by the prediction test", SWITCH: "switch, held by gds", RULE: "by rule", OFF: "off",
         CAPACITOR: "MOS capacitor, held by the cmfb benches"}
CORNERS = ("tt", "ss_hot", "ff_cold")


def device_line(device):
    nets = " ".join(device.nets)
    if isinstance(device, Mos):
        line = f"{device.name} {nets} {MODELS[device.kind]} w={device.finger:g} l={device.length:g}"
        return line + (f" m={device.fingers} mult={device.fingers}" if device.fingers > 1 else "")
    return f"{device.name} {nets} sky130_fd_pr__res_xhigh_po_{device.variant} l={device.length:g}"


def group_lines(groups):
    lines = []
    for group in groups:
        lines.append("")
        lines += [f"* {text}" for text in group.comment]
        lines += [device_line(device) for device in group.devices]
    return lines


def netlist(design, generator):
    lines = [f"* made by {generator}", ".include clockgen.spice", "",
             f".subckt preamp {PORTS}", f"xcore {PORTS} mirror mirror preamp_core", ".ends", "",
             f".subckt preamp_core {PORTS} mirror loadgate",
             "xclock clk ph1 ph1b ph2 ph2b drive1 drive1b drive2 drive2b reset resetb vdd vss clockgen"]
    lines += group_lines(design.groups)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def prediction_data(design, prediction, spec, generator, predictions=None, faulted=None):
    devices = {}
    for name, device in design.devices.items():
        if not isinstance(device, Mos) or device.role == OFF or name not in prediction.devices:
            continue
        point = prediction.devices[name]
        entry = {"kind": device.kind, "nets": list(device.nets), "role": device.role}
        entry.update({key: point[key] for key in ("id", "gm", "gds", "vgs", "vds", "vsb", "vdsat") if key in point})
        devices[name] = entry
    resistors = {name: device.length for name, device in design.devices.items() if not isinstance(device, Mos)}
    figures = {key: value for key, value in prediction.figures.items() if not isinstance(value, dict)}
    corners = {corner: {"vn_100k_nv": predictions[corner].figures["vn_100k_nv"],
                        "vn_100k_nv_input_pair_halved": faulted[corner].figures["vn_100k_nv"]}
               for corner in (predictions or {})}
    return json.dumps({"generator": generator, "corner": prediction.corner, "input_common_mode":
                       spec["bench", "input_common_mode"], "devices": devices, "figures": figures,
                       "resistors": resistors, "corners": corners}, indent=1) + "\n"


def number(value, digits=3):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return ""
    return f"{value:.{digits}g}"


BLOCK_ROWS = (
    ("gain", "gain_db", "dB", 1, 4),
    ("bandwidth", "f3db_hz", "MHz", 1e-6, 3),
    ("noise at 100 kHz", "vn_100k_nv", "nV/rtHz", 1, 4),
    ("supply current", "idd_ua", "uA", 1, 3),
    ("tail VSD", "tail_vsd_v", "V", 1, 3),
    ("bridge sensitivity", "sensitivity_mv_per_g", "mV/g", 1, 3),
    ("CMFB output pole, loaded", "cmfb_output_pole_hz", "kHz", 1e-3, 3),
    ("CMFB output pole, unloaded", "cmfb_output_pole_unloaded_hz", "kHz", 1e-3, 3),
    ("CMFB mirror pole", "cmfb_mirror_pole_hz", "MHz", 1e-6, 3),
    ("CMFB unity gain, loaded", "cmfb_unity_hz", "MHz", 1e-6, 3),
    ("CMFB phase margin, loaded", "cmfb_pm_deg", "degrees", 1, 3),
    ("CMFB unity gain, unloaded", "cmfb_unity_unloaded_hz", "MHz", 1e-6, 3),
    ("CMFB phase margin, unloaded", "cmfb_pm_unloaded_deg", "degrees", 1, 3),
    ("controlled load current", "cmfb_ictl_ua", "uA", 1, 3),
    ("reference current", "reference_ua", "uA", 1, 3),
    ("closed output switch", "ron_ohm", "ohm", 1, 4),
    ("closed reset switch, vcm at its least", "reset_ron_low_ohm", "kohm", 1e-3, 3),
    ("closed reset switch, vcm at its greatest", "reset_ron_high_ohm", "kohm", 1e-3, 3),
    ("input capacitance", "cin_ff", "fF", 1, 3),
)


def report(design, predictions, faulted, generator):
    lines = [f"<!-- made by {generator} -->", "", "# Preamp sizing", "",
             "Figures are predicted from the lookup tables and the resistor values that ngspice gives at each "
             "corner. The column after each corner is the figure that the input_pair_halved fault will give.", "",
             "## Block", ""]
    header = "| figure | unit | " + " | ".join(f"{corner} | {corner} halved" for corner in CORNERS) + " |"
    lines += [header, "|" + "---|" * (2 + 2 * len(CORNERS))]
    for label, key, unit, scale, digits in BLOCK_ROWS:
        cells = []
        for corner in CORNERS:
            for source in (predictions, faulted):
                cells.append(number(source[corner].figures[key] * scale, digits))
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")

    lines += ["", "## Noise shares at ss_hot", "", "| source | share of the power |", "|---|---|"]
    for label, share in predictions["ss_hot"].figures["noise_shares"].items():
        lines.append(f"| {label} | {share * 100:.1f}% |")

    lines += ["", "## Devices", "",
              "Operating points are predicted at tt, with the clock held in ph1 and the inputs at their common "
              "mode. A switch's gds is its conductance with no voltage across it.", "",
              "| device | W (um) | L (um) | fingers | ID (uA) | gm (uS) | gds (uS) | VGS (V) | VDSAT (V) | held |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    points = predictions["tt"].devices
    for name, device in design.devices.items():
        if not isinstance(device, Mos):
            continue
        point = points.get(name, {})
        role = ROLES[device.role] + (f"; {device.note}" if device.note else "")
        if device.role == SWITCH and name not in points:
            role = "switch, open in the held phase"
        cells = [f"{device.width:g}", f"{device.length:g}", f"{device.fingers}",
                 number(point.get("id", math.nan) * 1e6), number(point.get("gm", math.nan) * 1e6),
                 number(point.get("gds", math.nan) * 1e6, 4), number(point.get("vgs"), 4),
                 number(point.get("vdsat"), 3), role]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "## Resistors", "", "| resistor | width (um) | L (um) |", "|---|---|---|"]
    for name, device in design.devices.items():
        if not isinstance(device, Mos):
            lines.append(f"| {name} | {device.variant.replace('p', '.')} | {device.length:g} |")
    return "\n".join(lines) + "\n"


def check_section(comparisons):
    lines = ["", "## Check run at tt", "",
             "ngspice on the written netlist at tt, against the prediction. Tolerances: gm, gain and noise 15%, "
             "VGS 30 mV, gds 25%.", "", "```"]
    lines += [comparison.line() for comparison in comparisons]
    return "\n".join(lines + ["```"]) + "\n"
