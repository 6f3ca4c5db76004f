import math
import re
import sys
import tempfile

from corner_sweep import header, run_deck

CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 3.0), "ff_cold": ("ff", -40, 3.6)}
CAPACITOR_DELTA = 0.369e-15
BRIDGE = 2 * 120.3e-15


def device(name, kind):
    return f"@m.xdut.xcore.{name}.msky130_fd_pr__{kind}_g5v0d10v5"


def operating_point(corner):
    process, temp, vdd = CORNERS[corner]
    lines = [header(process, temp, vdd)]
    lines += [
        "xdut vdd 0 inp inn common drvp drvn outp outn clk preamp", f"vdd vdd 0 {vdd}", f"vclk clk 0 {vdd}",
        "vip inp 0 1.3 ac 0.5", "vin inn 0 1.3 ac -0.5", "vcm common 0 1.3", "cp outp 0 1p", "cn outn 0 1p",
        "xreplica replica 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=20", "vreplica replica 0 1",
        ".option noopiter gminsteps=0 srcsteps=0", ".control", "op",
    ]
    wanted = {"xm1": "pfet", "xm2": "pfet", "xcr": "pfet", "xmd": "nfet", "xlcp": "nfet", "xlfp": "nfet",
              "xo1n": "nfet", "xo1p": "pfet", "xo3n": "nfet", "xo3p": "pfet"}
    for name, kind in wanted.items():
        for parameter in ("gm", "id", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdd", "capbd", "capbs"):
            lines.append(f"print {device(name, kind)}[{parameter}]")
    lines += ["print 1 / abs(i(vreplica))", "ac lin 1 10k 10k", "print mag(v(outp) - v(outn))", ".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        result = run_deck(folder, "hand.sp", "hand checks\n" + "\n".join(lines) + "\n")
    values = {(name, parameter): float(value) for name, parameter, value in
              re.findall(r"@m\.xdut\.xcore\.(\w+)\.\S+\[(\w+)\] = (\S+)", result.stdout)}
    gain = re.search(r"mag\(v\(outp\) - v\(outn\)\) = (\S+)", result.stdout)
    resistance = re.search(r"1 / abs\(i\(vreplica\)\) = (\S+)", result.stdout)
    if result.returncode != 0 or len(values) != 10 * len(wanted) or not gain or not resistance:
        sys.exit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values, float(gain.group(1)), float(resistance.group(1)), vdd


def main():
    print(f"{'corner':8} {'gm_eff uS':>9} {'mirror MHz':>10} {'unity MHz':>9} {'pm deg':>6} "
          f"{'unity open MHz':>14} {'pm open deg':>11} {'cin fF':>6} {'mV/g':>5}")
    for corner in CORNERS:
        op, gain, resistance, vdd = operating_point(corner)

        # small-signal mirror gain from the diode to one controlled load, the load degenerated
        load = op["xlcp", "gm"] / (1 + op["xlcp", "gm"] * resistance)
        mirror_gain = load / op["xmd", "gm"]
        gm_effective = mirror_gain * op["xcr", "gm"] / 2

        # mirror pole, the diode's gm over the gates on the mirror node
        gate = lambda name: sum(op[name, p] for p in ("cgg", "cgso", "cgdo", "cgbo"))
        mirror_node = gate("xmd") + 2 * gate("xlcp") + op["xcr", "cgdo"] + op["xcr", "capbd"]
        mirror_pole = op["xmd", "gm"] / (2 * math.pi * mirror_node)

        # amplifier node: pair, loads and the switches on it, and the output node behind the closed switch
        drain = lambda name: op[name, "cgdo"] + op[name, "capbd"]
        source = lambda name: op[name, "cgso"] + op[name, "capbs"]
        amplifier_node = sum(drain(n) for n in ("xm2", "xlfp", "xlcp", "xo1n", "xo1p", "xo3n", "xo3p"))
        output_node = source("xo1n") + source("xo1p") + source("xo3n") + source("xo3p")

        # the closed switch's channel moves with the node, so its whole intrinsic gate capacitance loads it
        output_node += op["xo1n", "cgg"] + op["xo1p", "cgg"]
        unloaded = amplifier_node + output_node
        results = []
        for load_capacitance in (1e-12, 0.0):
            unity = gm_effective / (2 * math.pi * (unloaded + load_capacitance))
            results += [unity / 1e6, 90 - math.degrees(math.atan(unity / mirror_pole))]

        # sensitivity, 2 dC vdd / Ctot times the gain, Ctot with the pair's Miller-multiplied gate
        cgd = op["xm1", "cgdo"] - op["xm1", "cgd"]
        cin = gate("xm1") + gain * cgd
        sensitivity = 2 * CAPACITOR_DELTA * vdd / (BRIDGE + cin) * gain * 1e3

        print(f"{corner:8} {gm_effective * 1e6:9.2f} {mirror_pole / 1e6:10.1f} {results[0]:9.2f} {results[1]:6.1f} "
              f"{results[2]:14.2f} {results[3]:11.1f} {cin * 1e15:6.0f} {sensitivity:5.2f}")


if __name__ == "__main__":
    main()
