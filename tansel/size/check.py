import json
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tansel.errors import TanselError
from tansel.size.devices import SATURATED, SWITCH
from tansel.spice import corner_header, run_deck

TOLERANCE = {"gm": 0.15, "gds": 0.25, "vgs": 0.030, "gain": 0.15, "vn_100k_nv": 0.15}
BLOCK_FIGURES = ("gain", "vn_100k_nv")
PARAMETERS = ("gm", "gds", "id")
NOISE_REPLICAS = {"xrepgain": "xrlp", "xrepfixed": "xrsp", "xrep": "xrcp"}


class CheckError(TanselError):
    pass


@dataclass
class Comparison:
    item: str
    quantity: str
    predicted: float
    simulated: float
    judged: bool

    @property
    def error(self):
        if self.quantity == "vgs":
            return self.simulated - self.predicted
        return (self.simulated - self.predicted) / self.predicted

    @property
    def passed(self):
        if not self.judged:
            return True
        return math.isfinite(self.simulated) and abs(self.error) <= TOLERANCE[self.quantity]

    def line(self):
        unit = {"gm": "uS", "gds": "uS", "vgs": "V", "gain": "V/V", "vn_100k_nv": "nV/rtHz"}[self.quantity]
        scale = 1e6 if unit == "uS" else 1.0
        error = f"{self.error * 1e3:+.1f} mV" if self.quantity == "vgs" else f"{self.error * 100:+.1f}%"
        mark = ("pass" if self.passed else "FAIL") if self.judged else "    "
        return (f"{mark} {self.item:8} {self.quantity:10} {self.predicted * scale:11.4g} "
                f"{self.simulated * scale:11.4g} {unit:8} {error:>10}")


def probe(name, kind):
    return f"@m.xdut.xcore.{name}.msky130_fd_pr__{kind}_g5v0d10v5"


def operating_deck(header, devices, output):
    lines = ["sized preamp operating point", header.rstrip(),
             "xdut vdd 0 inp inn vcm drvp drvn outp outn clk preamp", "vdd vdd 0 {vdd}", "vclk clk 0 {vdd}",
             "vip inp 0 1.3", "vin inn 0 1.3", "vcm vcm 0 1.3", "cp outp 0 1p", "cn outn 0 1p",
             ".option noopiter gminsteps=0 srcsteps=0",
             f".nodeset v(outp)={output:g} v(outn)={output:g} v(xdut.xcore.cm)={output:g} "
             f"v(xdut.xcore.setpoint)={output:g} v(xdut.xcore.ref)={{vdd/2}} v(xdut.xcore.sbias)={{vdd-0.1}}",
             ".control", "op"]
    nets = sorted({net for device in devices.values() for net in device["nets"]} - {"vss"})
    for net in nets:
        lines.append(f"print v({node(net)})")
    for name, device in devices.items():
        for parameter in PARAMETERS:
            lines.append(f"print {probe(name, device['kind'])}[{parameter}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the core's ports reach the bench's nets, and the joined mirror and loadgate the wrapper's net
PORT_NODES = {"vdd": "vdd", "inp": "inp", "inn": "inn", "vcm": "vcm", "drvp": "drvp", "drvn": "drvn", "outp": "outp",
              "outn": "outn", "clk": "clk", "mirror": "xdut.mirror", "loadgate": "xdut.mirror"}


def node(net):
    return PORT_NODES.get(net, f"xdut.xcore.{net}")


def bench_deck(header, bench, resistors, vcm):
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)

    # the bench's replicas read the resistor bodies' values, so they must follow the sized lengths
    for replica, resistor in NOISE_REPLICAS.items():
        pattern = re.compile(rf"^({replica} \S+ 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=)\S+$", re.M)
        body, count = pattern.subn(lambda match: match.group(1) + f"{resistors[resistor]:g}", body)
        if count == 0 and re.search(rf"^{replica} ", body, re.M):
            raise CheckError(f"{bench}: the replica {replica} is not a res_xhigh_po of width 1.41 um")
    if Path(bench).name == "noise.sp" and not all(re.search(rf"^{name} ", body, re.M) for name in NOISE_REPLICAS):
        raise CheckError(f"{bench} lacks one of the resistor replicas {', '.join(NOISE_REPLICAS)}")
    body = re.sub(r"^vcm common 0 \S+$", f"vcm common 0 {vcm:g}", body, flags=re.M)
    body = re.sub(r"^\.param vcm=\S+$", f".param vcm={vcm:g}", body, flags=re.M)
    return f"{title}\n{header}{body}"


def parse_operating(text, devices):
    values = {}
    for match in re.finditer(r"^(v\((\S+)\)|@m\.xdut\.xcore\.(\w+)\.\S+\[(\w+)\]) = (\S+)$", text, re.M):
        try:
            number = float(match.group(5))
        except ValueError:
            raise CheckError(f"ngspice printed '{match.group(0)}', which is not a number") from None
        if match.group(2):
            values["v", match.group(2)] = number
        else:
            values[match.group(3), match.group(4)] = number
    voltage = {"vss": 0.0}
    for net in {net for device in devices.values() for net in device["nets"]}:
        key = ("v", node(net))
        if net != "vss":
            if key not in values:
                raise CheckError(f"ngspice printed no voltage of net {net}")
            voltage[net] = values[key]
    simulated = {}
    for name, device in devices.items():
        missing = [p for p in PARAMETERS if (name, p) not in values]
        if missing:
            raise CheckError(f"ngspice printed no {', '.join(missing)} of {name}")
        drain, gate, source, body = (voltage[net] for net in device["nets"])
        sign = 1 if device["kind"] == "nfet" else -1
        simulated[name] = {p: abs(values[name, p]) for p in PARAMETERS}
        simulated[name]["vgs"] = sign * (gate - source)
    return simulated


def parse_figure(text, name):
    found = re.findall(rf"^{name}\s+=\s+(\S+)", text, re.M)
    if len(found) != 1:
        raise CheckError(f"ngspice printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"ngspice printed {name} = {found[0]}, which is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"ngspice printed {name} = {found[0]}")
    return value


def compare(prediction, simulated):
    comparisons = []
    for name, device in prediction["devices"].items():
        role = device["role"]
        if name not in simulated:
            raise CheckError(f"no simulated figures of {name}")
        if role == SATURATED:
            for quantity in ("gm", "vgs", "gds"):
                comparisons.append(Comparison(name, quantity, device[quantity], simulated[name][quantity], True))
        elif role == SWITCH:
            comparisons.append(Comparison(name, "gds", device["gds"], simulated[name]["gds"], True))
        else:
            quantity = "gm" if "gm" in device else "gds"
            comparisons.append(Comparison(name, quantity, device.get(quantity, math.nan), simulated[name][quantity],
                                          False))
    for figure in BLOCK_FIGURES:
        comparisons.append(Comparison("block", figure, prediction["figures"][figure], simulated["block"][figure], True))
    return comparisons


def simulate(netlist, prediction, corner, benches, folder=None):
    header = corner_header(corner, netlist)
    devices = prediction["devices"]
    vcm = prediction["input_common_mode"]
    decks = {"operating": operating_deck(header, devices, prediction["figures"]["output_cm_v"]),
             "ac": bench_deck(header, Path(benches) / "ac.sp", prediction["resistors"], vcm),
             "noise": bench_deck(header, Path(benches) / "noise.sp", prediction["resistors"], vcm)}
    with tempfile.TemporaryDirectory() as scratch:
        root = Path(folder or scratch)
        with ThreadPoolExecutor(len(decks)) as pool:
            results = dict(zip(decks, pool.map(lambda item: run_deck(root / item[0], "run.sp", item[1]),
                                               decks.items())))
    for name, result in results.items():
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^Error", log, re.M):
            raise CheckError(f"the {name} run failed:\n{log[-1500:]}")
    simulated = parse_operating(results["operating"].stdout, devices)
    gain_db = parse_figure(results["ac"].stdout, "gain_db")
    simulated["block"] = {"gain": 10 ** (gain_db / 20),
                          "vn_100k_nv": parse_figure(results["noise"].stdout, "vn_100k_nv")}
    return simulated


def read_prediction(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no prediction at {path}; run tansel size preamp first")
    try:
        data = json.loads(path.read_text())
        data["devices"], data["figures"], data["resistors"], data["input_common_mode"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path} is not a readable prediction: {error}") from None
    return data
