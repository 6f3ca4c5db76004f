import json
import math

from tansel.size.devices import RULE, Mos
from tansel.size.resistors import GRID_UM, WIDTHS
from tansel.size.trimdac import CORNERS, WALK_CORRECTION, linearity_factors, ports
from tansel.size.trimdac_check import SEEDS, TOLERANCE, header_line
from tansel.size.write import group_lines, number


def netlist(design, generator):
    lines = [f"* made by {generator}", "", f".subckt trimdac {' '.join(ports(design.request.bits))}"]
    lines += group_lines(design.groups)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def dnl_spread(string_corner, codes):
    steps = codes - 1
    return string_corner.sigma * math.sqrt(1 - 1 / steps) if steps > 1 else 0.0


def corner_figures(design, corner):
    found = design.string.corners[corner]
    codes = design.request.codes
    return {"unit_resistance_ohm": found.unit, "end_resistance_ohm": found.end, "string_current_a": found.current,
            "lsb_v": found.lsb, "span_v": found.span, "unit_sigma": found.sigma,
            "dnl_spread_lsb": dnl_spread(found, codes), "worst_dnl_lsb": found.worst_dnl,
            "worst_inl_lsb": found.worst_inl, "settling_s": design.settling[corner],
            "tree_resistance_ohm": design.switches.tree_resistance[corner],
            "source_resistance_ohm": design.switches.source_resistance[corner]}


def prediction_data(design, spec, corners, generator):
    tt = design.string.corners["tt"]
    return json.dumps({"generator": generator, "bits": design.request.bits, "codes": design.request.codes,
                       "range_v": design.request.span, "variant": design.string.variant, "corner": "tt",
                       "vdd": corners["tt"].vdd, "load_f": spec["bench", "output_load"],
                       "settling_target_s": spec["bench", "settling_time"], "taps": tt.taps,
                       "figures": corner_figures(design, "tt"),
                       "corners": {corner: corner_figures(design, corner) for corner in CORNERS}},
                      indent=1) + "\n"


def report(design, spec, limits, corners, mismatch, generator):
    request, string, switches = design.request, design.string, design.switches
    codes, steps = request.codes, request.codes - 1
    samples = limits["samples"]
    share = spec["string", "limit_share"]
    dnl_factor, inl_factor = linearity_factors(codes, samples)
    tt = string.corners["tt"]
    target = spec["bench", "settling_time"]
    load = spec["bench", "output_load"]
    lines = [f"<!-- made by {generator} -->", "", "# Trim DAC sizing", "",
             f"The string divides a span of {request.span:g} V at tt into {codes} codes of {tt.lsb * 1e3:.4g} mV. "
             f"Code 0 to code {steps} spans {tt.span * 1e3:.4g} mV, and every figure follows vdd. Figures are "
             f"predicted from the resistor values that ngspice gives at each corner, the kit's res_xhigh_po "
             f"mismatch terms and the lookup tables.", ""]

    lines += ["## Resistor width", "",
              "Each fixed-width res_xhigh_po variant is sized in turn, narrowest first. Its unit length comes from "
              "the mismatch below, its end resistors from the span and its switches from the tree's resistance. "
              "The first variant whose full-scale settling meets the target at every corner is taken, because the "
              "narrowest draws the least string current.", "",
              "| width (um) | unit L (um) | unit at tt (kohm) | string current at tt (uA) | end L (um) | "
              "switch W (um) | slowest settling (us) | result |",
              "|---|---|---|---|---|---|---|---|"]
    for found in design.candidates:
        width = found.variant.replace("p", ".")
        if found.string is None or found.switches is None:
            lines.append(f"| {width} | | | | | | | {found.reason} |")
            continue
        slowest = max(found.settling.values())
        result = found.reason or "taken"
        lines.append(f"| {width} | {found.string.unit_length:g} | {found.string.corners['tt'].unit / 1e3:.4g} | "
                     f"{found.string.corners['tt'].current * 1e6:.3g} | {found.string.end_length:g} | "
                     f"{found.switches.nfet_width:g} | {slowest * 1e6:.3g} | {result} |")

    lines += ["", "## Mismatch", "",
              f"The kit draws each resistor's body with a relative spread of {mismatch.body * 100:.3g}% over "
              f"sqrt(W·L), W and L in um, and its two heads together with one draw of {mismatch.head * 100:.3g}% "
              f"over sqrt(W). The unit's relative spread sigma_u is the two in quadrature, each weighted by its "
              f"share of the unit's resistance.", "",
              f"The DNL of a code is its step over the mean step, less one. Over the {steps} steps of the endpoint "
              f"fit its spread is sigma_u·sqrt(1 - 1/{steps}). Both outputs read the same taps, so the second output "
              f"adds no draws of its own, and the worst DNL of {samples} samples is the expected largest magnitude "
              f"of {steps} × {samples} = {steps * samples} normal draws, {dnl_factor:.3g} sigma_u.", "",
              f"The INL of a code is the running sum of the step deviations below it, held at zero at both ends by "
              f"the endpoint fit. It is a random walk tied at both ends, whose largest excursion in one sample "
              f"follows the Kolmogorov distribution scaled by sigma_u·sqrt({steps}), less {WALK_CORRECTION} sigma_u "
              f"for a walk of whole steps (Siegmund's correction). The worst INL of {samples} samples is the "
              f"expected largest of {samples} such excursions, {inl_factor:.3g} sigma_u.", "",
              f"The unit is the shortest on the {GRID_UM:g} um grid that keeps both predictions at every corner "
              f"within {share:g} of their limits, at most {share * limits['dnl']:g} LSB of DNL and "
              f"{share * limits['inl']:g} LSB of INL.", "",
              "| corner | sigma_u | DNL spread (LSB) | worst DNL (LSB) | worst INL (LSB) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = string.corners[corner]
        lines.append(f"| {corner} | {found.sigma * 100:.3g}% | {dnl_spread(found, codes):.3g} | "
                     f"{found.worst_dnl:.3g} | {found.worst_inl:.3g} |")

    lines += ["", "## String", "",
              f"{codes} units of res_xhigh_po_{string.variant} at L = {string.unit_length:g} um span the string. "
              f"The end resistors, L = {string.end_length:g} um of the same variant, put {request.span:g} V across "
              f"the string at tt. Because units and ends are one material and one width, the span is a fixed "
              f"fraction of vdd at every corner.", "",
              "| corner | vdd (V) | unit (kohm) | end (Mohm) | string current (uA) | LSB (mV) | span (mV) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = string.corners[corner]
        lines.append(f"| {corner} | {corners[corner].vdd:g} | {found.unit / 1e3:.4g} | {found.end / 1e6:.4g} | "
                     f"{found.current * 1e6:.3g} | {found.lsb * 1e3:.4g} | {found.span * 1e3:.4g} |")

    lines += ["", "## Switches", "",
              f"Each transmission gate is an nfet of W = {switches.nfet_width:g} um and a pfet of "
              f"W = {switches.pfet_width:g} um, both at L = {switches.length:g} um. They are the narrowest on the "
              f"grid whose closed path of {request.bits} gates stays within "
              f"{spec['switch', 'resistance_share']:g} of the smallest source resistance of a tap at every corner. "
              f"A wider switch only adds capacitance to the string, which the end resistors must charge. Gates "
              f"narrower than 4 um lie outside the tables' width, so their conductance and capacitance are "
              f"estimates scaled from the tables, held by the check run's settling.", "",
              "| corner | closed tree, worst tap (kohm) | smallest tap source resistance (kohm) | share |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        tree, source = switches.tree_resistance[corner], switches.source_resistance[corner]
        lines.append(f"| {corner} | {tree / 1e3:.3g} | {source / 1e3:.4g} | {tree / source:.3f} |")

    lines += ["", "## Settling", "",
              f"Both outputs step together from code 0 to code {steps}, each into {load * 1e12:g} pF, and the "
              f"settling time runs from the code edge until both stay within half an LSB of their final values. "
              f"The prediction solves the linear network of the string, both trees and their capacitances from the "
              f"tables and from ngspice's resistor runs about the final code. It leaves out the switches' charge "
              f"injection. The outputs settle through the end resistors, which also charge every tree node that "
              f"hangs on the string, so the time falls as the switches narrow.", "",
              f"The target is {target * 1e6:g} us at every corner. The thesis sets the trim by hand, so any "
              f"settling under a millisecond goes unseen there. The target leaves room for a tester that steps the "
              f"code during calibration at some tens of kHz, and it keeps the string current near the 1 uA that "
              f"the architecture's section Trim DAC budgets. The next narrower width draws about a quarter of that "
              f"current and settles four times slower, as the table above shows.", "",
              "| corner | settling (us) |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {design.settling[corner] * 1e6:.3g} |")

    lines += ["", "## Devices", "", "| devices | model | W (um) | L (um) | count | held by |",
              "|---|---|---|---|---|---|"]
    for group in design.groups:
        kinds = {}
        for device in group.devices:
            kinds.setdefault(device_kind(device), []).append(device.name)
        for (model, width, length, held), names in kinds.items():
            shown = ", ".join(names) if len(names) <= 2 else f"{names[0]} to {names[-1]}"
            lines.append(f"| {shown} | {model} | {width:g} | {length:g} | {len(names)} | {held} |")
    return "\n".join(lines) + "\n"


def device_kind(device):
    if isinstance(device, Mos):
        held = "rule" if device.role == RULE else "the check run's settling"
        return f"{device.kind}_g5v0d10v5", device.width, device.length, held
    return (f"res_xhigh_po_{device.variant}", WIDTHS[device.variant], device.length,
            "the check run's unit resistance, LSB, span and DNL spread")


def check_section(comparisons):
    seeds = f"{SEEDS[0]} to {SEEDS[-1]}"
    lines = ["", "## Check run at tt", "",
             f"ngspice on the written netlist at tt, against the prediction, each figure held within "
             f"{TOLERANCE * 100:g}%. The LSB and span are the endpoint fit of code 0 to the last code without "
             f"mismatch, and the unit resistance is the LSB over the string current. The DNL spread pools every "
             f"code of both outputs over the mismatch samples of seeds {seeds}. The settling run steps both "
             f"outputs from code 0 to the last code into their loads.", "", "```", header_line()]
    lines += [comparison.line() for comparison in comparisons]
    return "\n".join(lines + ["```"]) + "\n"
