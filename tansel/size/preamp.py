import math
from dataclasses import dataclass, field, replace

import numpy as np

from tansel.lut.table import TableError
from tansel.size.devices import (CAPACITOR, MAX_FINGER_UM, OFF, RULE, SWITCH, Group, Mos, Resistor, SizingError, bisect,
                                 fingers_for, on_grid)
from tansel.size.resistors import round_length

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_FREQUENCY = 1e5
PAIR_VSD_GUESS = 0.65

# start-up devices, by rule: a weak pull-up and a switch that releases once the loop runs
START_UP = {"xsp": (0.42, 20.0), "xsn": (8.0, 1.0), "xss": (1.0, 1.0)}
MAX_PAIR_FINGERS = 64


@dataclass
class Design:
    groups: list
    reference: float

    @property
    def devices(self):
        return {device.name: device for group in self.groups for device in group.devices}


@dataclass
class Prediction:
    corner: str
    devices: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def target_gain(limits):
    return (limits["gain"]["min"] + limits["gain"]["max"]) / 2


def aimed_gain(spec, limits):
    # Aim the static gain above the row's middle by the chopping loss, so that the gain as the
    # amplifier is used, chopped, sits in the middle of the same window.
    return target_gain(limits) + spec["chopping", "loss"]


def resistance(lines, resistor):
    return lines[resistor.variant].resistance(resistor.length)


def resistor_for(lines, name, variant, nets, value, note=""):
    if value <= 0:
        raise SizingError(f"{name}: a resistance of {value:g} ohm cannot be drawn")
    return Resistor(name, variant, nets, round_length(lines[variant].length(value)), note)


@dataclass
class Context:
    spec: dict
    limits: dict
    corners: dict
    operating: dict
    lines: dict

    def evaluate(self, design, corner, **options):
        return evaluate(design, self.spec, self.operating[corner], self.lines[corner], self.corners[corner], **options)


def build(context, reference, corner="tt", slow="ss_hot"):
    spec, limits = context.spec, context.limits
    operating, lines = context.operating[corner], context.lines[corner]
    vdd = context.corners[corner].vdd
    out = vdd * spec["cmfb", "setpoint"]
    half = spec["bias", "tail_ratio"] / 2
    side = half * reference

    # input pair at its gm/ID
    length = spec["pair", "length"]
    vsd = PAIR_VSD_GUESS
    for _ in range(3):
        point = operating.table("pfet").at_gm_id(length, spec["pair", "gm_id"], vsd)
        vsd = spec["bench", "input_common_mode"] + point["vgs"] - out
    count = int(spec["pair", "fingers"])
    if count % half:
        raise SizingError(f"bias.tail_ratio = {2 * half:g} leaves the replica {count / half:g} of the pair's "
                          f"{count} fingers; make 2 * pair.fingers / bias.tail_ratio whole")

    # add fingers in steps that keep the replica whole while a finger would pass the largest
    width = side / point["id"]
    while width / count > MAX_FINGER_UM and count + half <= MAX_PAIR_FINGERS:
        count += int(half)
    finger = on_grid(width / count)
    if finger > MAX_FINGER_UM:
        raise SizingError(f"pair: a finger of {finger:g} um is wider than {MAX_FINGER_UM:g} um with "
                          f"{MAX_PAIR_FINGERS} fingers")
    if finger < 4:
        raise SizingError(f"pair: a finger of {finger:g} um is narrower than 4 um; lower pair.fingers")
    replica_fingers = int(count // half)
    xm1 = Mos("xm1", "pfet", ("an", "inp", "tail", "tail"), finger, length, count)
    xm2 = Mos("xm2", "pfet", ("ap", "inn", "tail", "tail"), finger, length, count)
    xpa = Mos("xpa", "pfet", ("replica", "replica", "vdd", "vdd"), finger, length, replica_fingers)
    xpb = Mos("xpb", "pfet", ("nbias", "replica", "sbias", "vdd"), finger, length,
              replica_fingers * int(spec["bias", "beta_ratio"]))

    # mirrors at their gm/ID, one finger carrying the reference
    def mirror_finger(kind, mirror_length, gm_id, vds):
        density = operating.density_for_gm_id(kind, mirror_length, gm_id, vds)
        return fingers_for(reference / density)

    nfinger, ncount = mirror_finger("nfet", spec["bias", "nmos_length"], spec["bias", "nmos_gm_id"], 0.8)
    pfinger, pcount = mirror_finger("pfet", spec["bias", "pmos_length"], spec["bias", "pmos_gm_id"], 1.0)
    nlength, plength = spec["bias", "nmos_length"], spec["bias", "pmos_length"]
    xna = Mos("xna", "nfet", ("replica", "nbias", "vss", "vss"), nfinger, nlength, ncount)
    xnb = Mos("xnb", "nfet", ("nbias", "nbias", "vss", "vss"), nfinger, nlength, ncount)
    xnc = Mos("xnc", "nfet", ("vbp", "nbias", "vss", "vss"), nfinger, nlength, ncount)
    xpd = Mos("xpd", "pfet", ("vbp", "vbp", "vdd", "vdd"), pfinger, plength, pcount)
    xt = Mos("xt", "pfet", ("tail", "vbp", "vdd", "vdd"), pfinger, plength, pcount * int(2 * half))
    xpr = Mos("xpr", "pfet", ("vbn", "vbp", "vdd", "vdd"), pfinger, plength, pcount)
    cmfb = int(spec["cmfb", "tail_ratio"])
    xct = Mos("xct", "pfet", ("ctail", "vbp", "vdd", "vdd"), pfinger, plength, pcount * cmfb)

    # constant-gm resistor for the reference current at tt
    nb = operating.diode(xnb, reference)
    rb = 10e3
    for _ in range(40):
        pa = operating.diode(xpa, reference)
        vsb = reference * rb
        vsg = operating.vgs_for_current(xpb, reference, vdd - vsb - nb["vgs"], vsb)
        updated = (pa["vgs"] - vsg) / reference
        if updated <= 0:
            raise SizingError(f"the constant-gm loop has no solution at {reference * 1e6:.3g} uA")
        if abs(updated - rb) < 1e-3 * rb:
            rb = updated
            break
        rb = updated
    xrb = resistor_for(lines, "xrb", "1p41", ("vdd", "sbias", "vss"), rb)

    # fixed loads, whole fingers of the reference's load device
    loads = spec["loads", "length"]
    fixed = int(round(spec["loads", "fixed_share"] * half))
    if fixed < 1 or fixed >= half:
        raise SizingError(f"loads.fixed_share = {spec['loads', 'fixed_share']:g} gives {fixed} of {half:g} "
                          "reference currents to the fixed load; it must leave some to the controlled load")
    degeneration = spec["loads", "degeneration"]
    density = operating.density_for_gm_id("nfet", loads, spec["loads", "gm_id"], out - reference * fixed * degeneration,
                                          reference * fixed * degeneration)
    lfinger, lcount = fingers_for(reference / density)
    if lcount > 1:
        raise SizingError(f"loads: one finger of the load reference would be wider than 12 um; raise loads.gm_id")
    xnr = Mos("xnr", "nfet", ("vbn", "vbn", "sref", "vss"), lfinger, loads, 1)
    # the fixed loads in fingers of up to 12 um, which keeps the row short
    ffinger, fcount = fingers_for(lfinger * fixed)
    xlfn = Mos("xlfn", "nfet", ("an", "vbn", "sfn", "vss"), ffinger, loads, fcount)
    xlfp = Mos("xlfp", "nfet", ("ap", "vbn", "sfp", "vss"), ffinger, loads, fcount)
    xrr = resistor_for(lines, "xrr", "1p41", ("sref", "vss", "vss"), degeneration * fixed)
    xrsn = resistor_for(lines, "xrsn", "1p41", ("sfn", "vss", "vss"), degeneration)
    xrsp = resistor_for(lines, "xrsp", "1p41", ("sfp", "vss", "vss"), degeneration)

    # controlled loads carry the rest
    control = (half - fixed) * reference
    clength = spec["loads", "control_length"]
    cdegeneration = spec["loads", "control_degeneration"]
    drop = control * cdegeneration
    density = operating.density_for_gm_id("nfet", clength, spec["loads", "control_gm_id"], out - drop, drop)
    cfinger, ccount = fingers_for(control / density)
    xlcn = Mos("xlcn", "nfet", ("an", "loadgate", "scn", "vss"), cfinger, clength, ccount)
    xlcp = Mos("xlcp", "nfet", ("ap", "loadgate", "scp", "vss"), cfinger, clength, ccount)
    xrcn = resistor_for(lines, "xrcn", "1p41", ("scn", "vss", "vss"), cdegeneration)
    xrcp = resistor_for(lines, "xrcp", "1p41", ("scp", "vss", "vss"), cdegeneration)

    # CMFB pair at balance, and its diode by rule
    density = operating.density_for_gm_id("pfet", spec["cmfb", "pair_length"], spec["cmfb", "pair_gm_id"], 1.0)
    sfinger, scount = fingers_for(cmfb * reference / 2 / density)
    xcs = Mos("xcs", "pfet", ("vss", "cm", "ctail", "ctail"), sfinger, spec["cmfb", "pair_length"], scount)
    xcr = Mos("xcr", "pfet", ("mirror", "setpoint", "ctail", "ctail"), sfinger, spec["cmfb", "pair_length"], scount)
    xmd = Mos("xmd", "nfet", ("mirror", "mirror", "vss", "vss"), spec["cmfb", "diode_width"], clength, 1, RULE,
              "narrower than the tables hold; sized by rule, its current estimated from their per-micrometre "
              "figures, held by the cmfb benches")
    # divider taps, ref at vdd/2 for the drive lines and setpoint lower for the CMFB
    divider = vdd / spec["cmfb", "divider_current"]
    setpoint = spec["cmfb", "setpoint"]
    xrdh = resistor_for(lines, "xrdh", "0p35", ("vdd", "ref", "vss"), divider / 2)
    xrdm = resistor_for(lines, "xrdm", "0p35", ("ref", "setpoint", "vss"), divider * (0.5 - setpoint))
    xrdl = resistor_for(lines, "xrdl", "0p35", ("setpoint", "vss", "vss"), divider * setpoint)

    # An nfet's gate holds setpoint and a pfet's gate holds ref, which the divider alone leaves at
    # hundreds of kohm. Without the one on ref, whose only other devices are the open park
    # switches, ngspice's pseudo-transient ran for over ten minutes at some crossings at 125 C.
    capacitance = spec["cmfb", "reference_capacitance"]
    unit = Mos("xcref", "nfet", ("vss", "setpoint", "vss", "vss"), 10.0, loads, 1, CAPACITOR)
    cfinger, ccount = fingers_for(capacitance * unit.width / operating.point(unit, out, 0.0)["cgg"])
    xcref = replace(unit, finger=cfinger, fingers=ccount, note="gate capacitance on setpoint")
    unit = Mos("xcpark", "pfet", ("vdd", "ref", "vdd", "vdd"), 10.0, loads, 1, CAPACITOR)
    cfinger, ccount = fingers_for(capacitance * unit.width / operating.point(unit, vdd / 2, 0.0)["cgg"])
    xcpark = replace(unit, finger=cfinger, fingers=ccount, note="gate capacitance on ref")

    design = Design([], reference)
    gain_group = Group(["gain resistors, their midpoint the common-mode sense"], [])
    chopper_group = Group(["output chopper, nfets at L = 1 um or more so that .noise stays finite"], [])
    drive = spec["drive_switch", "length"]
    rule = "sized by rule for the bridge drive's settling"
    slew = spec["drive_switch", "slew_resistance"]
    design.groups = [
        Group(["bridge drive chopper"], [
            Mos("xdpu", "pfet", ("switchp", "drive1b", "vdd", "vdd"), spec["drive_switch", "pfet_width"], drive, 1,
                RULE, rule),
            Mos("xdpd", "nfet", ("switchp", "drive2", "vss", "vss"), spec["drive_switch", "nfet_width"], drive, 1,
                RULE, rule),
            Mos("xdnu", "pfet", ("switchn", "drive2b", "vdd", "vdd"), spec["drive_switch", "pfet_width"], drive, 1,
                RULE, rule),
            Mos("xdnd", "nfet", ("switchn", "drive1", "vss", "vss"), spec["drive_switch", "nfet_width"], drive, 1,
                RULE, rule)]),
        Group(["Slow the drive edges with a resistor in each line, so that a skew between the pull-up and the",
               "pull-down cannot kick the sense nodes' common mode up and open the reset switches' drain diodes."], [
            resistor_for(lines, "xrdrivep", "0p35", ("drvp", "switchp", "vss"), slew, "by rule"),
            resistor_for(lines, "xrdriven", "0p35", ("drvn", "switchn", "vss"), slew, "by rule")]),
        Group(["drive lines shorted and held at the divider's vdd/2 while the sense nodes are reset"], [
            Mos("xshortn", "nfet", ("drvp", "reset", "drvn", "vss"), spec["drive_short", "nfet_width"],
                spec["drive_short", "length"], 1, OFF, "by rule, closed only during the reset"),
            Mos("xshortp", "pfet", ("drvp", "resetb", "drvn", "vdd"), spec["drive_short", "pfet_width"],
                spec["drive_short", "length"], 1, OFF, "by rule, closed only during the reset"),
            Mos("xparkn", "nfet", ("drvn", "reset", "ref", "vss"), spec["drive_short", "nfet_width"],
                spec["drive_short", "length"], 1, OFF, "by rule, closed only during the reset"),
            Mos("xparkp", "pfet", ("drvn", "resetb", "ref", "vdd"), spec["drive_short", "pfet_width"],
                spec["drive_short", "length"], 1, OFF, "by rule, closed only during the reset")]),
        Group(["reset of the sense nodes to vcm, each switch in an n-well of its own at vcm"], reset_switches(spec)),
        Group(["constant-gm bias, xpa a replica of the input pair",
               "Devices of more than one finger give the finger's width as w and the finger count as m and as",
               "mult, because the kit's models depend on the finger width and its mismatch term divides by mult.",
               "xpa and xpb share the input pair's finger width so that their ratio holds."],
              [xpa, xpb, xrb, xna, xnb, xnc, xpd]),
        Group(["start-up, by rule"], [
            Mos("xsp", "pfet", ("start", "vss", "vdd", "vdd"), *START_UP["xsp"], 1, RULE, "weak pull-up, by rule"),
            Mos("xsn", "nfet", ("start", "nbias", "vss", "vss"), *START_UP["xsn"], 1, SWITCH, "releases the start node"),
            Mos("xss", "nfet", ("replica", "start", "vss", "vss"), *START_UP["xss"], 1, OFF, "off once the loop runs")]),
        Group(["load reference"], [xpr, xnr, xrr]),
        Group(["tail and input pair, the pair's body at its source"], [xt, xm1, xm2]),
        Group(["fixed loads"], [xlfn, xlfp, xrsn, xrsp]),
        Group(["loads controlled by the common-mode loop"], [xlcn, xlcp, xrcn, xrcp]),
        gain_group,
        Group(["common-mode feedback"], [xrdh, xrdm, xrdl, xcpark, xcref, xct, xcs, xcr, xmd]),
        chopper_group,
    ]

    # output chopper from its resistance at ss_hot
    chopper_group.devices = output_chopper(spec, context.operating[slow], context.corners[slow])

    # gain resistors for the gain at tt, against the output resistance that the rest leaves
    prediction = context.evaluate(design, corner, gain_resistors=False)
    conductance = prediction.figures["side_conductance"]
    needed = prediction.devices["xm1"]["gm"] / 10 ** (aimed_gain(spec, limits) / 20) - conductance
    if needed <= 0:
        gain = 20 * math.log10(prediction.devices["xm1"]["gm"] / conductance)
        raise SizingError(f"no size meets spec:gain: the loads and pair alone give {gain:.2f} dB at tt, under the "
                          f"{aimed_gain(spec, limits):.2f} dB aimed at")
    gain_group.devices = [resistor_for(lines, "xrlp", "1p41", ("ap", "cm", "vss"), 1 / needed),
                          resistor_for(lines, "xrln", "1p41", ("cm", "an", "vss"), 1 / needed)]
    return design


def reset_switches(spec):
    width, length = spec["reset_switch", "width"], spec["reset_switch", "length"]
    note = "by rule, closed only during the reset"
    return [Mos("xresetp", "pfet", ("inp", "resetb", "vcm", "vcm"), width, length, 1, OFF, note),
            Mos("xresetn", "pfet", ("inn", "resetb", "vcm", "vcm"), width, length, 1, OFF, note)]


def reset_resistance(spec, operating, corner):
    # The gate is at vss and the body at the source, so VSG is vcm at VSB = 0. The tables hold
    # 10 um fingers, so the figure leaves out the narrow-width effects of a 1 um switch.
    device = Mos("unit", "pfet", (), spec["reset_switch", "width"], spec["reset_switch", "length"])
    levels = (spec["reset_switch", "common_mode_low"], spec["reset_switch", "common_mode_high"])
    return {level: 1 / operating.switch_conductance(device, level, 0.0) for level in levels}


def output_chopper(spec, operating, corner):
    out = corner.vdd * spec["cmfb", "setpoint"]
    nlength, plength = spec["output_switch", "nfet_length"], spec["output_switch", "pfet_length"]
    ratio = spec["output_switch", "pfet_ratio"]
    unit_n = Mos("unit", "nfet", (), 1.0, nlength)
    unit_p = Mos("unit", "pfet", (), 1.0, plength)
    per_um = (operating.switch_conductance(unit_n, corner.vdd - out, out)
              + ratio * operating.switch_conductance(unit_p, out, pfet_body(operating, corner.vdd, out)))
    nwidth = 1 / (spec["output_switch", "ron"] * per_um)
    nfinger, ncount = fingers_for(nwidth)
    pfinger, pcount = fingers_for(nwidth * ratio, spec["output_switch", "pfet_finger"])
    note = ("pfet_ratio times the nfet's width, near its threshold at the output common mode; it balances "
            "the nfet's clock feedthrough, and its conductance is printed, not judged")
    devices = []
    for index, (drain, source, phase) in enumerate((("ap", "outp", "ph1"), ("an", "outn", "ph1"),
                                                     ("ap", "outn", "ph2"), ("an", "outp", "ph2")), 1):
        devices += [Mos(f"xo{index}n", "nfet", (drain, phase, source, "vss"), nfinger, nlength, ncount, SWITCH),
                    Mos(f"xo{index}p", "pfet", (drain, phase + "b", source, "vdd"), pfinger, plength, pcount, RULE,
                        note)]
    return devices


def pfet_body(operating, vdd, out):
    # Read a switch pfet at the tables' greatest VSB where its body sits further above the
    # outputs, 2.16 V at ff_cold, since the tables end at 2 V.
    return min(vdd - out, float(operating.table("pfet").vsb[-1]))


def degenerated_output(point, resistance):
    return 1 / ((1 + (point["gm"] + point["gmb"]) * resistance) / point["gds"] + resistance)


def degenerated_gm(point, resistance):
    return point["gm"] / (1 + (point["gm"] + point["gmb"] + point["gds"]) * resistance)


def settle(function, start, steps=40):
    value = start
    for _ in range(steps):
        updated = function(value)
        if abs(updated - value) < 1e-6 * max(abs(value), 1e-12):
            return updated
        value = updated
    return value


def evaluate(design, spec, operating, lines, corner, gain_resistors=True):
    d = design.devices
    vdd = corner.vdd
    vcm = spec["bench", "input_common_mode"]
    load = spec["bench", "output_load"]
    r = {name: resistance(lines, device) for name, device in d.items() if isinstance(device, Resistor)}
    result = Prediction(corner.name)
    points = result.devices

    # constant-gm loop, solved for the current of the resistor side
    def replica_current(current):
        nb = operating.diode(d["xnb"], current)
        return settle(lambda ia: operating.point(d["xna"], nb["vgs"], vdd - operating.diode(d["xpa"], ia)["vgs"])["id"],
                      current), nb

    def loop(current):
        try:
            ia, nb = replica_current(current)
            pa = operating.diode(d["xpa"], ia)
            vsb = current * r["xrb"]
            vsg = operating.vgs_for_current(d["xpb"], current, vdd - vsb - nb["vgs"], vsb)
        except TableError:
            return -1.0
        return pa["vgs"] - vsg - vsb

    try:
        ib = bisect(loop, 1e-9, 50e-6)
    except SizingError:
        raise SizingError(f"the constant-gm loop has no operating point at {corner.name}") from None
    ia, nb = replica_current(ib)
    points["xnb"] = nb
    points["xpa"] = operating.diode(d["xpa"], ia)
    points["xna"] = operating.point(d["xna"], nb["vgs"], vdd - points["xpa"]["vgs"])
    vsb = ib * r["xrb"]
    points["xpb"] = operating.at_current(d["xpb"], ib, vdd - vsb - nb["vgs"], vsb)
    points["xpb"]["vsb"] = vsb

    # PMOS mirror reference
    inc = settle(lambda i: operating.point(d["xnc"], nb["vgs"], vdd - operating.diode(d["xpd"], i)["vgs"])["id"], ib)
    points["xpd"] = operating.diode(d["xpd"], inc)
    points["xnc"] = operating.point(d["xnc"], nb["vgs"], vdd - points["xpd"]["vgs"])
    vsg = points["xpd"]["vgs"]

    # load reference
    def reference_branch(current):
        source = current * r["xrr"]
        nr = operating.diode(d["xnr"], current, source)
        return nr, nr["vgs"] + source

    ipr = settle(lambda i: operating.point(d["xpr"], vsg, vdd - reference_branch(i)[1])["id"], ib)
    points["xnr"], vbn = reference_branch(ipr)
    points["xnr"]["vsb"] = ipr * r["xrr"]
    points["xpr"] = operating.point(d["xpr"], vsg, vdd - vbn)

    # the CMFB holds the outputs' common mode at the divider's lower tap
    divider = r["xrdh"] + r["xrdm"] + r["xrdl"]
    out = setpoint = vdd * r["xrdl"] / divider

    # tail and pair
    def pair(tail_current):
        vsd = vcm + 1.0 - out
        for _ in range(20):
            vsg1 = operating.vgs_for_current(d["xm1"], tail_current / 2, max(vsd, 0.06))
            vsd = vcm + vsg1 - out
        return vsg1

    it = settle(lambda i: operating.point(d["xt"], vsg, max(vdd - vcm - pair(i), 0.05))["id"],
                spec["bias", "tail_ratio"] * ib)
    vsg1 = pair(it)
    tail = vcm + vsg1
    if vdd - tail < 0.05 or tail - out < 0.06:
        raise SizingError(f"the tail has {vdd - tail:.2f} V and the pair {tail - out:.2f} V at {corner.name}")
    points["xt"] = operating.point(d["xt"], vsg, vdd - tail)
    for name in ("xm1", "xm2"):
        points[name] = operating.point(d[name], vsg1, tail - out)
    side = it / 2

    # fixed loads
    def fixed_error(current):
        source = current * r["xrsn"]
        try:
            return operating.vgs_for_current(d["xlfn"], current, out - source, source) + source - vbn
        except TableError:
            return 1.0

    ifix = bisect(fixed_error, 1e-10, 1e-3)
    for name, resistor in (("xlfn", "xrsn"), ("xlfp", "xrsp")):
        source = ifix * r[resistor]
        points[name] = operating.at_current(d[name], ifix, out - source, source)
        points[name]["vsb"] = source

    # controlled loads carry the rest
    icontrol = side - ifix
    if icontrol <= 0:
        raise SizingError(f"the fixed loads carry {ifix * 1e6:.3g} uA, more than the {side * 1e6:.3g} uA of each "
                          f"input device at {corner.name}, so the CMFB has no range left")
    for name, resistor in (("xlcn", "xrcn"), ("xlcp", "xrcp")):
        source = icontrol * r[resistor]
        points[name] = operating.at_current(d[name], icontrol, out - source, source)
        points[name]["vsb"] = source
    loadgate = points["xlcn"]["vgs"] + icontrol * r["xrcn"]

    # CMFB pair at balance. The diode is narrower than the tables hold, so its current is only an
    # estimate, printed as the balance and not used to split the pair's current.
    points["xmd"] = operating.point(d["xmd"], loadgate, loadgate, narrow=True)

    def common_source(current):
        return setpoint + settle(lambda v: operating.vgs_for_current(d["xcr"], current / 2,
                                                                     max(setpoint + v - loadgate, 0.05)), 1.0)

    ict = settle(lambda i: operating.point(d["xct"], vsg, vdd - common_source(i))["id"],
                 spec["cmfb", "tail_ratio"] * ib)
    ctail = common_source(ict)
    points["xct"] = operating.point(d["xct"], vsg, vdd - ctail)
    points["xcr"] = operating.at_current(d["xcr"], ict / 2, ctail - loadgate)
    points["xcs"] = operating.at_current(d["xcs"], ict / 2, ctail)

    body = pfet_body(operating, vdd, out)
    for index in (1, 2):
        points[f"xo{index}n"] = switch(operating, d[f"xo{index}n"], vdd - out, out)
        points[f"xo{index}p"] = switch(operating, d[f"xo{index}p"], out, body)
    points["xsn"] = switch(operating, d["xsn"], nb["vgs"], 0.0)
    start = Mos("xsp", "pfet", (), *START_UP["xsp"])
    # the tables end at 3.3 V, so the pull-up's estimate at 3.6 V is read there
    rail = min(vdd, operating.table("pfet").vgs[-1])
    startup = operating.point(start, rail, rail, narrow=True)["id"]

    figures = result.figures
    gm1, gds1 = points["xm1"]["gm"], points["xm1"]["gds"]
    g_fixed = degenerated_output(points["xlfn"], r["xrsn"])
    g_control = degenerated_output(points["xlcn"], r["xrcn"])
    figures["side_conductance"] = gds1 + g_fixed + g_control
    figures["tail_vsd_v"] = vdd - tail
    figures["reference_ua"] = ib * 1e6
    figures["cmfb_ictl_ua"] = icontrol * 1e6
    figures["cmfb_balance"] = points["xmd"]["id"] / ict
    figures["output_cm_v"] = out
    drive = (2 * 2 * spec["bench", "bridge_capacitance"]) * vdd * spec["bench", "clock"]
    figures["idd_ua"] = (it + ia + ib + inc + ipr + ict + vdd / divider + startup + drive) * 1e6
    if not gain_resistors:
        return result

    rl = r["xrlp"]
    half = 1 / (1 / rl + figures["side_conductance"])
    gain = gm1 * half
    figures["gain"] = gain
    figures["gain_db"] = 20 * math.log10(gain)

    # output node: drains on it, the closed switch's channel and the open switch's drain
    closed = points["xo1n"]["cgg"] + points["xo1p"]["cgg"]
    open_switches = sum(operating.point(d[name], 0.0, out, out if name.endswith("n") else body)["cdd"]
                        for name in ("xo3n", "xo3p"))
    node = points["xm1"]["cdd"] + points["xlfn"]["cdd"] + points["xlcn"]["cdd"] + closed + open_switches
    figures["node_ff"] = node * 1e15
    figures["f3db_hz"] = 1 / (2 * math.pi * half * (node + load))

    # noise at 100 kHz, the loads through their degeneration
    kt = BOLTZMANN * (corner.temp + KELVIN)
    shares = {}
    shares["input pair"] = device_noise(operating, d["xm1"], points["xm1"])
    for label, name, resistor in (("fixed loads", "xlfn", "xrsn"), ("controlled loads", "xlcn", "xrcn")):
        p = points[name]
        loop_gain = (p["gm"] + p["gmb"]) * r[resistor]
        shares[label] = (device_noise(operating, d[name], p) + 4 * kt / r[resistor] * loop_gain ** 2) / (1 + loop_gain) ** 2
    shares["gain resistors"] = 4 * kt / rl
    ron = 1 / (points["xo1n"]["gds"] + points["xo1p"]["gds"])
    figures["ron_ohm"] = ron
    resets = reset_resistance(spec, operating, corner)
    figures["reset_ron_low_ohm"] = resets[spec["reset_switch", "common_mode_low"]]
    figures["reset_ron_high_ohm"] = resets[spec["reset_switch", "common_mode_high"]]
    input_referred = {label: 2 * value / gm1 ** 2 for label, value in shares.items()}
    input_referred["output switches"] = 2 * 4 * kt * ron / gain ** 2
    total = sum(input_referred.values())
    figures["vn_100k_nv"] = math.sqrt(total) * 1e9
    figures["noise_shares"] = {label: value / total for label, value in input_referred.items()}

    # common-mode loop, broken at the mirror node
    md = points["xmd"]
    rcm = 1 / (g_fixed + g_control)
    control_gm = degenerated_gm(points["xlcn"], r["xrcn"])
    dc_gain = control_gm * rcm * points["xcr"]["gm"] / 2 / md["gm"]
    mirror = md["cgg"] + md["cdd"] + 2 * points["xlcn"]["cgg"] + points["xcr"]["cdd"]
    figures["cmfb_mirror_pole_hz"] = md["gm"] / (2 * math.pi * mirror)
    for label, capacitance in (("", node + load), ("_unloaded", node)):
        output_pole = 1 / (2 * math.pi * rcm * capacitance)
        figures[f"cmfb_output_pole{label}_hz"] = output_pole
        unity, margin = phase_margin(dc_gain, output_pole, figures["cmfb_mirror_pole_hz"])
        figures[f"cmfb_unity{label}_hz"] = unity
        figures[f"cmfb_pm{label}_deg"] = margin

    # bridge sensitivity, the settling of each half period taken off
    cin = points["xm1"]["cgg"] + gain * points["xm1"]["cgd"]
    bridge = 2 * spec["bench", "bridge_capacitance"]
    tau = 1 / (2 * math.pi * figures["f3db_hz"])
    settled = 1 - 2 * tau * 2 * spec["bench", "clock"]
    figures["cin_ff"] = cin * 1e15
    figures["sensitivity_mv_per_g"] = 2 * spec["bench", "bridge_change"] * vdd / (bridge + cin) * gain * settled * 1e3
    return result


def switch(operating, device, vgs, vsb):
    return {"gds": operating.switch_conductance(device, vgs, vsb), "vgs": vgs, "vsb": vsb, "vds": 0.0,
            "cgg": operating.point(device, vgs, 0.0, vsb)["cgg"]}


def device_noise(operating, device, point):
    table = operating.table(device.kind)
    return table.noise(device.length, NOISE_FREQUENCY, vgs=point["vgs"]) * device.width


def phase_margin(dc_gain, first, second):
    magnitude = lambda f: dc_gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    if magnitude(first * 1e-3) < 1:
        return 0.0, 180.0
    unity = bisect(lambda f: magnitude(f) - 1, first * 1e-3, 1e12)
    phase = math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, 180 - phase


def least_reference(context, low=0.2e-6, high=8e-6, points=12, steps=12):
    target = context.spec["pair", "noise_target"] * 1e9

    def noise(reference):
        try:
            return context.evaluate(build(context, reference), "ss_hot").figures["vn_100k_nv"], None
        except (SizingError, TableError) as error:
            return math.inf, error

    def closing(below, above, inside):
        for _ in range(steps):
            middle = math.sqrt(below * above)
            if inside(middle):
                above = middle
            else:
                below = middle
        return below, above

    # coarse scan, then the top of the range that the sizes allow
    grid = [float(value) for value in np.geomspace(low, high, points)]
    found = {reference: noise(reference) for reference in grid}
    feasible = [reference for reference in grid if found[reference][1] is None]
    if not feasible:
        raise SizingError(f"no size meets the noise target at ss_hot: at every reference current from "
                          f"{grid[0] * 1e6:.3g} to {grid[-1] * 1e6:.3g} uA, the first {found[grid[0]][1]}")
    top = max(feasible)
    if top < grid[-1]:
        limit = grid[grid.index(top) + 1]
        top, limit = closing(top, limit, lambda reference: noise(reference)[1] is not None)
        found[top] = noise(top)
        found[limit] = noise(limit)
    if found[top][0] > target:
        reason = f"; above {top * 1e6:.3g} uA of reference current, {found[limit][1]}" if top < grid[-1] else ""
        raise SizingError(f"no size meets the noise target at ss_hot: the best is {found[top][0]:.2f} nV/rtHz at "
                          f"{top * 1e6:.3g} uA, {found[top][0] - target:.2f} nV/rtHz over the {target:.2f} aimed at"
                          f"{reason}")

    # least current that meets the target
    candidates = sorted(reference for reference in found if reference <= top)
    first = next(index for index, reference in enumerate(candidates) if found[reference][0] <= target)
    if first == 0:
        return candidates[0]
    return closing(candidates[first - 1], candidates[first], lambda reference: noise(reference)[0] <= target)[1]


def halved(design):
    groups = [Group(group.comment, [replace(device, finger=on_grid(device.finger / 2, 0.005))
                                    if device.name in ("xm1", "xm2") else device for device in group.devices])
              for group in design.groups]
    return Design(groups, design.reference)


def check_limits(context, predictions):
    limits = context.limits
    rows = (("gain", "gain_db", "dB"), ("bandwidth", "f3db_hz", "Hz"), ("noise", "vn_100k_nv", "nV/rtHz"),
            ("supply_current", "idd_ua", "uA"), ("cmfb_phase_margin", "cmfb_pm_deg", "degrees"),
            ("cmfb_phase_margin_unloaded", "cmfb_pm_unloaded_deg", "degrees"),
            ("sensor_sensitivity", "sensitivity_mv_per_g", "mV/g"))
    for row, figure, unit in rows:
        if row not in limits:
            continue
        values = {corner: prediction.figures[figure] for corner, prediction in predictions.items()}
        if "min" in limits[row]:
            corner = min(values, key=values.get)
            if values[corner] < limits[row]["min"]:
                raise SizingError(f"no size meets spec:{row}: {values[corner]:.4g} {unit} predicted at {corner}, "
                                  f"{limits[row]['min'] - values[corner]:.3g} {unit} under the limit of "
                                  f"{limits[row]['min']:g}")
        if "max" in limits[row]:
            corner = max(values, key=values.get)
            if values[corner] > limits[row]["max"]:
                raise SizingError(f"no size meets spec:{row}: {values[corner]:.4g} {unit} predicted at {corner}, "
                                  f"{values[corner] - limits[row]['max']:.3g} {unit} over the limit of "
                                  f"{limits[row]['max']:g}")
