import json
import math
import re
import statistics
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError
from tansel.linearity import LinearityError, endpoint_fit, read_rows, read_taps
from tansel.size.trimdac import ports
from tansel.spice import corner_header, run_deck

TOLERANCE = 0.15
SEEDS = (1, 2, 3, 4, 5, 6)
PROCESSES = 3
EDGE_S = 1e-9
START_S = 100e-9
# two outputs of one string read the same taps, so a false operating point shows as a difference between them
AGREEMENT_LSB = 0.01
FIGURES = (
    ("unit resistance", "unit_resistance_ohm", "kohm", 1e-3),
    ("LSB", "lsb_v", "mV", 1e3),
    ("span", "span_v", "mV", 1e3),
    ("DNL spread", "dnl_spread_lsb", "LSB", 1.0),
    ("settling", "settling_s", "us", 1e6),
)


class CheckError(TanselError):
    pass


@dataclass
class Comparison:
    quantity: str
    key: str
    unit: str
    scale: float
    predicted: float
    simulated: float

    @property
    def error(self):
        # a code width of one bit has a single step, whose DNL the endpoint fit holds at zero
        if self.predicted == 0:
            return 0.0 if self.simulated == 0 else math.inf
        return (self.simulated - self.predicted) / self.predicted

    @property
    def passed(self):
        return math.isfinite(self.simulated) and math.isfinite(self.predicted) and abs(self.error) <= TOLERANCE

    def line(self):
        error = f"{self.error * 100:+.1f}%" if math.isfinite(self.error) else ""
        return (f"{'pass' if self.passed else 'FAIL'} {self.quantity:16} {self.predicted * self.scale:11.4g} "
                f"{self.simulated * self.scale:11.4g} {self.unit:5} {error:>8}")


def header_line():
    return f"     {'quantity':16} {'predicted':>11} {'simulated':>11} {'unit':5} {'error':>8}"


def code_sources(bits):
    # round the code first, because a float code can land just under a whole number
    code = "floor(v(code) + 0.5)"
    lines = []
    for bit in reversed(range(bits)):
        lines.append(f"bp{bit} codep[{bit}] 0 v = {{vdd}} * (floor({code} / {2 ** bit}) - 2 * floor({code} / "
                     f"{2 ** (bit + 1)}))")
    lines += [f"en{bit} coden[{bit}] 0 codep[{bit}] 0 1" for bit in reversed(range(bits))]
    return lines


def nodesets(taps):
    names = [f"tap{index}" for index in range(len(taps) - 1)] + ["top"]
    return ".nodeset " + " ".join(f"v(xdut.{name})={voltage:.6g}" for name, voltage in zip(names, taps))


def instance(bits):
    return f"xdut {' '.join(['vdd', '0'] + ports(bits)[2:])} trimdac"


def linearity_deck(header, prediction, seed=None):
    bits, codes = prediction["bits"], prediction["codes"]
    title = "trim DAC check, every code in turn" + (f", mismatch sample of seed {seed}" if seed else "")
    lines = [title, header.rstrip()]
    if seed:
        lines += [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    lines += [instance(bits), "vdd vdd 0 {vdd}", "vcode code 0 0"] + code_sources(bits)

    # Step the code by alter and op, each from the taps' nodesets, rather than by one dc sweep. A sweep
    # continues from the last code, and its first Newton step after the trees switch throws the taps by
    # tens of volts through their megohm source; the kit's res_xhigh_po then settles on false states.
    lines += [nodesets(prediction["taps"]), ".control", f"let tapp = vector({codes})", f"let tapn = vector({codes})",
              f"let code = vector({codes})", "let index = 0", f"while index < {codes}", "alter vcode dc = index", "op",
              "let const.tapp[index] = v(vtunep)", "let const.tapn[index] = v(vtunen)", "let index = index + 1",
              "end", "let string_current = -i(vdd)", "print string_current", "setplot const", "setscale code",
              "wrdata taps.txt tapp tapn", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(header, prediction):
    bits, codes = prediction["bits"], prediction["codes"]
    expected = prediction["figures"]["settling_s"]
    stop = START_S + 4 * expected
    lines = ["trim DAC check, full-scale code step of both outputs into their loads", header.rstrip(), instance(bits),
             "vdd vdd 0 {vdd}", f"vcode code 0 pwl(0 0 {START_S:g} 0 {START_S + EDGE_S:g} {codes - 1})"]
    lines += code_sources(bits)
    lines += [f"cp vtunep 0 {prediction['load_f']:g}", f"cn vtunen 0 {prediction['load_f']:g}",
              nodesets(prediction["taps"]), ".control", f"tran {expected / 1000:g} {stop:g} 0 {expected / 200:g}",
              "wrdata settling.txt v(vtunep) v(vtunen)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def failed(name, result):
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", log, re.M):
        raise CheckError(f"the {name} run failed:\n{log[-1500:]}")
    return log


def read_linearity(name, folder, result, codes):
    log = failed(name, result)
    try:
        outputs = read_taps(Path(folder) / "taps.txt", codes)
    except LinearityError as error:
        raise CheckError(f"the {name} run wrote no readable taps: {error}") from None
    if len(outputs) != 2:
        raise CheckError(f"the {name} run wrote {len(outputs)} outputs, not vtunep and vtunen")
    fits = []
    for output in outputs:
        try:
            fits.append(endpoint_fit(output))
        except LinearityError as error:
            raise CheckError(f"the {name} run: {error}") from None
    lsb = fits[0].lsb
    for code, (positive, negative) in enumerate(zip(*outputs)):
        if abs(positive - negative) > AGREEMENT_LSB * abs(lsb):
            raise CheckError(f"the {name} run landed on a false operating point at code {code}: vtunep "
                             f"{positive:.6g} V, vtunen {negative:.6g} V")
    if any(value <= -1 for fit in fits for value in fit.dnl):
        raise CheckError(f"the {name} run is not monotonic, which points to a false operating point")
    current = re.findall(r"^string_current\s+=\s+(\S+)", log, re.M)
    return outputs, fits, current


def line_numbers(path):
    # lines that read_rows keeps
    return [number for number, line in enumerate(Path(path).read_text().splitlines(), 1) if line.strip()]


def read_waveform(path):
    try:
        rows = read_rows(path, "waveform")
    except LinearityError as error:
        raise CheckError(str(error)) from None
    if not rows or any(len(row) != 4 for row in rows):
        raise CheckError(f"{path} does not hold time and voltage pairs of two outputs on every line")

    # both outputs come from one transient, so each line holds one time twice
    for row, number in zip(rows, line_numbers(path)):
        if row[0] != row[2]:
            raise CheckError(f"{path}:{number}: the two time columns disagree ({row[0]:.9g} s and {row[2]:.9g} s)")
    return [row[0] for row in rows], [[row[1] for row in rows], [row[3] for row in rows]]


def settling_time(times, outputs, finals, lsb, start=START_S):
    latest = 0.0
    for values, final in zip(outputs, finals):
        errors = [abs(value - final) - abs(lsb) / 2 for value in values]
        if errors[-1] > 0:
            raise CheckError(f"an output is still {errors[-1] + abs(lsb) / 2:.3g} V from its final value at the end "
                             f"of the settling run")
        outside = [index for index, error in enumerate(errors) if error > 0 and times[index] >= start]
        if not outside:
            continue
        index = outside[-1]
        weight = errors[index] / (errors[index] - errors[index + 1])
        latest = max(latest, times[index] + weight * (times[index + 1] - times[index]) - start)
    return latest


def read_string_current(current):
    if len(current) != 1:
        raise CheckError(f"the nominal run printed {len(current)} values of string_current, not one")
    try:
        value = float(current[0])
    except ValueError:
        raise CheckError(f"the nominal run printed string_current = {current[0]}, which is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"the nominal run printed string_current = {current[0]}, not a current into the string")
    return value


def check_start(outputs, nominal_outputs, lsb):
    # the settling run starts at code 0, so each output must start where the nominal run read code 0
    start_error = max(abs(values[0] - output[0]) for values, output in zip(outputs, nominal_outputs))
    if start_error > AGREEMENT_LSB * abs(lsb) * 10:
        raise CheckError(f"the settling run started {start_error:.3g} V away from code 0, a false operating point")


def simulate(netlist, prediction, corner, folder=None):
    header = corner_header(corner, netlist)
    decks = {"nominal": linearity_deck(header, prediction)}
    decks.update({f"seed_{seed}": linearity_deck(header, prediction, seed) for seed in SEEDS})
    decks["settling"] = settling_deck(header, prediction)
    codes = prediction["codes"]
    with tempfile.TemporaryDirectory() as scratch:
        root = Path(folder or scratch)
        with ThreadPoolExecutor(PROCESSES) as pool:
            results = dict(zip(decks, pool.map(lambda item: run_deck(root / item[0], "run.sp", item[1]),
                                               decks.items())))
        linearity = {name: read_linearity(name, root / name, results[name], codes)
                     for name in decks if name != "settling"}
        failed("settling", results["settling"])
        times, outputs = read_waveform(root / "settling" / "settling.txt")

    nominal_outputs, nominal_fits, current = linearity["nominal"]
    current = read_string_current(current)
    fit = nominal_fits[0]
    spreads = [value for name in decks if name.startswith("seed_") for output in linearity[name][1]
               for value in output.dnl]
    check_start(outputs, nominal_outputs, fit.lsb)
    finals = [output[-1] for output in nominal_outputs]
    return {"unit_resistance_ohm": fit.lsb / current, "lsb_v": fit.lsb, "span_v": fit.span,
            "dnl_spread_lsb": statistics.stdev(spreads) if len(spreads) > 1 else math.nan,
            "settling_s": settling_time(times, outputs, finals, fit.lsb), "string_current_a": current}


def compare(prediction, simulated):
    comparisons = []
    for quantity, key, unit, scale in FIGURES:
        if key not in simulated:
            raise CheckError(f"no simulated {quantity}")
        comparisons.append(Comparison(quantity, key, unit, scale, prediction["figures"][key], simulated[key]))
    return comparisons


def read_prediction(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no prediction at {path}; run tansel size trimdac first")
    try:
        data = json.loads(path.read_text())
        data["bits"], data["codes"], data["taps"], data["load_f"]
        for _, key, _, _ in FIGURES:
            float(data["figures"][key])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path} is not a readable prediction: {error}") from None
    return data
