import functools
import math
from dataclasses import dataclass, field

import numpy as np

from tansel.lut.table import TableError
from tansel.size.devices import RULE, SWITCH, Group, Mos, Resistor, SizingError
from tansel.size.resistors import GRID_UM, WIDTHS, round_length

CORNERS = ("tt", "ss_hot", "ff_cold")
FEWEST_BITS = 1
MOST_BITS = 8
SHORTEST_RESISTOR_UM = 0.5
LONGEST_RESISTOR_UM = 5000.0
NARROWEST_SWITCH_UM = 0.42
WIDEST_SWITCH_UM = 12.0
THRESHOLD_VDS = 0.05

# the largest excursion of a random walk tied at both ends lies below that of the continuous
# bridge by about this many steps' deviations (Siegmund's correction, -zeta(1/2)/sqrt(2 pi))
WALK_CORRECTION = 0.5826


@dataclass(frozen=True)
class Request:
    bits: int
    span: float

    @property
    def codes(self):
        return 2 ** self.bits


@dataclass
class Context:
    spec: dict
    limits: dict
    corners: dict
    lines: dict
    mismatch: object
    library: object

    def table(self, kind, corner):
        return self.library.table(f"{kind}_g5v0d10v5", corner)


@dataclass
class StringCorner:
    unit: float
    end: float
    current: float
    lsb: float
    span: float
    sigma: float
    worst_dnl: float
    worst_inl: float
    taps: list
    unit_capacitance: float
    end_capacitance: float


@dataclass
class String:
    variant: str
    unit_length: float
    end_length: float
    corners: dict


@dataclass
class Switches:
    nfet_width: float
    pfet_width: float
    length: float
    tree_resistance: dict = field(default_factory=dict)
    source_resistance: dict = field(default_factory=dict)


@dataclass
class Candidate:
    variant: str
    string: String = None
    switches: Switches = None
    settling: dict = field(default_factory=dict)
    reason: str = ""


@dataclass
class Design:
    request: Request
    string: String
    switches: Switches
    settling: dict
    candidates: list
    groups: list = field(default_factory=list)

    @property
    def devices(self):
        return {device.name: device for group in self.groups for device in group.devices}


def read_request(bits_text, span_text):
    try:
        bits = int(str(bits_text), 10)
    except ValueError:
        raise SizingError(f"--bits {bits_text} is not a whole number of bits from {FEWEST_BITS} to "
                          f"{MOST_BITS}") from None
    if not FEWEST_BITS <= bits <= MOST_BITS:
        raise SizingError(f"--bits {bits_text} is outside {FEWEST_BITS} to {MOST_BITS}")
    try:
        span = float(span_text)
    except ValueError:
        raise SizingError(f"--range {span_text} is not a voltage") from None
    if not math.isfinite(span) or span <= 0:
        raise SizingError(f"--range {span_text} must be a span in volts above 0")
    return Request(bits, span)


def headroom(context):
    # both devices of every gate conduct over the span while each sees its threshold at the far end
    corner = min(CORNERS, key=lambda name: context.corners[name].vdd)
    vdd = context.corners[corner].vdd
    length = context.spec["switch", "length"]
    thresholds = [context.table(kind, corner).at_vgs(length, vdd / 2, THRESHOLD_VDS, vdd / 2)["vth"]
                  for kind in ("nfet", "pfet")]
    return corner, vdd, 2 * max(thresholds)


def check_span(context, request):
    check_headroom(context, request)
    check_tables(context, request)


def check_headroom(context, request):
    corner, vdd, needed = headroom(context)
    if request.span >= vdd - needed:
        raise SizingError(f"--range {request.span:g} V is not below {vdd - needed:.3f} V, the smallest vdd of the "
                          f"corners ({vdd:g} V at {corner}) less the switches' headroom of {needed:.3f} V, twice the "
                          f"larger of the nfet's and pfet's thresholds at mid-supply, so that both devices of every "
                          f"gate conduct over the whole span")


def check_tables(context, request):
    # the span's ends put each switch's body furthest from its source, and the tables must reach there
    nominal = context.corners["tt"].vdd
    for corner in CORNERS:
        vdd = context.corners[corner].vdd
        body = vdd / 2 + request.span * vdd / nominal / 2
        for kind in ("nfet", "pfet"):
            axis = context.table(kind, corner).vsb
            if body > axis[-1]:
                raise SizingError(f"--range {request.span:g} V puts the {kind} switches' sources up to {body:.3f} V "
                                  f"from their bodies at {corner}, beyond the tables' VSB axis of {axis[0]:g} to "
                                  f"{axis[-1]:g} V")


def expected_worst_normal(count, steps=4000, top=10.0):
    # mean of the largest magnitude of count independent unit normal draws
    step = top / steps
    return step * sum(1 - math.erf((index + 0.5) * step / math.sqrt(2)) ** count for index in range(steps))


def kolmogorov(x):
    if x <= 0:
        return 0.0
    return 1 - 2 * sum((-1) ** (term - 1) * math.exp(-2 * term * term * x * x) for term in range(1, 101))


def expected_worst_bridge(samples, steps=4000, top=5.0):
    # mean of the largest of samples draws of the greatest excursion of a unit Brownian bridge
    step = top / steps
    return step * sum(1 - kolmogorov((index + 0.5) * step) ** samples for index in range(steps))


@functools.lru_cache
def linearity_factors(codes, samples):
    # worst DNL and INL of samples draws, in units of one unit resistor's relative spread
    steps = codes - 1
    if steps < 2:
        return 0.0, 0.0
    dnl = math.sqrt(1 - 1 / steps) * expected_worst_normal(steps * samples)
    inl = max(0.0, math.sqrt(steps) * expected_worst_bridge(samples) - WALK_CORRECTION)
    return dnl, inl


def unit_sigma(line, mismatch, width, length):
    body = line.per_um * (length - mismatch.length_offset)
    heads = line.resistance(length) - body
    spread = math.hypot(body * mismatch.body / math.sqrt(width * length), heads * mismatch.head / math.sqrt(width))
    return spread / line.resistance(length)


def largest_sigma(limits, share, factors):
    allowed = []
    for name, factor in zip(("dnl", "inl"), factors):
        if factor > 0:
            allowed.append(share * limits[name] / factor)
    return min(allowed) if allowed else math.inf


def unit_length(context, variant, codes):
    width = WIDTHS[variant]
    factors = linearity_factors(codes, context.limits["samples"])
    target = largest_sigma(context.limits, context.spec["string", "limit_share"], factors)
    length = SHORTEST_RESISTOR_UM
    while length <= LONGEST_RESISTOR_UM:
        if all(unit_sigma(context.lines[corner][variant], context.mismatch, width, length) <= target
               for corner in CORNERS):
            return length
        length = round(length + GRID_UM, 4)
    raise SizingError(f"no unit length up to {LONGEST_RESISTOR_UM:g} um of res_xhigh_po_{variant} keeps the "
                      f"predicted worst DNL and INL within {context.spec['string', 'limit_share']:g} of their limits")


def string_at(context, variant, unit, end, codes, corner):
    line = context.lines[corner][variant]
    vdd = context.corners[corner].vdd
    unit_resistance, end_resistance = line.resistance(unit), line.resistance(end)
    total = 2 * end_resistance + codes * unit_resistance
    current = vdd / total
    taps = [vdd * (end_resistance + index * unit_resistance) / total for index in range(codes + 1)]
    sigma = unit_sigma(line, context.mismatch, WIDTHS[variant], unit)
    dnl_factor, inl_factor = linearity_factors(codes, context.limits["samples"])
    lsb = current * unit_resistance
    return StringCorner(unit_resistance, end_resistance, current, lsb, (codes - 1) * lsb, sigma, sigma * dnl_factor,
                        sigma * inl_factor, taps, line.capacitance(unit) / 2, line.capacitance(end) / 2)


def size_string(context, variant, request):
    codes = request.codes
    unit = unit_length(context, variant, codes)

    # end resistors that put the span across the string at tt
    line = context.lines["tt"][variant]
    vdd = context.corners["tt"].vdd
    end_resistance = codes * line.resistance(unit) * (vdd / request.span - 1) / 2
    end = round_length(line.length(end_resistance))
    if end < SHORTEST_RESISTOR_UM:
        raise SizingError(f"--range {request.span:g} V needs end resistors of {end_resistance:.4g} ohm, shorter than "
                          f"{SHORTEST_RESISTOR_UM:g} um of res_xhigh_po_{variant}")
    if end > LONGEST_RESISTOR_UM:
        raise SizingError(f"--range {request.span:g} V needs end resistors of {end:g} um of res_xhigh_po_{variant}, "
                          f"longer than {LONGEST_RESISTOR_UM:g} um")
    corners = {corner: string_at(context, variant, unit, end, codes, corner) for corner in CORNERS}
    return String(variant, unit, end, corners)


def tap_conductance(context, corner, voltage, nfet_width, pfet_width, length):
    vdd = context.corners[corner].vdd
    try:
        nfet = context.table("nfet", corner).switch_gds(length, vdd - voltage, voltage)
        pfet = context.table("pfet", corner).switch_gds(length, voltage, vdd - voltage)
    except TableError as error:
        raise SizingError(f"a tap at {voltage:.3f} V at {corner} lies outside the tables: {error}") from None
    return nfet_width * nfet + pfet_width * pfet


def source_resistance(string_corner, codes):
    total = 2 * string_corner.end + codes * string_corner.unit
    return min((string_corner.end + index * string_corner.unit)
               * (string_corner.end + (codes - index) * string_corner.unit) / total for index in range(codes))


def size_switches(context, string, request):
    spec = context.spec
    length, ratio, share = spec["switch", "length"], spec["switch", "pfet_ratio"], spec["switch", "resistance_share"]
    codes = request.codes
    needed = NARROWEST_SWITCH_UM
    for corner in CORNERS:
        taps = string.corners[corner].taps[:codes]
        per_um = max(request.bits / tap_conductance(context, corner, voltage, 1.0, ratio, length) for voltage in taps)
        needed = max(needed, per_um / (share * source_resistance(string.corners[corner], codes)))
    width = round(math.ceil(needed / GRID_UM - 1e-9) * GRID_UM, 4)
    if width > WIDEST_SWITCH_UM:
        raise SizingError(f"the tree's switches would need {width:g} um to keep within {share:g} of the taps' source "
                          f"resistance, wider than {WIDEST_SWITCH_UM:g} um")
    switches = Switches(width, round(round(width * ratio / GRID_UM) * GRID_UM, 4), length)
    for corner in CORNERS:
        taps = string.corners[corner].taps[:codes]
        switches.tree_resistance[corner] = max(
            request.bits / tap_conductance(context, corner, voltage, switches.nfet_width, switches.pfet_width, length)
            for voltage in taps)
        switches.source_resistance[corner] = source_resistance(string.corners[corner], codes)
    return switches


def device_capacitance(context, corner, voltage, closed, switches):
    # capacitance that one transmission gate puts on each of its two nodes, its gates held
    vdd = context.corners[corner].vdd
    length = switches.length
    nfet_gate = vdd - voltage if closed else 0.0
    pfet_gate = voltage if closed else 0.0
    try:
        nfet = context.table("nfet", corner).at_vgs(length, nfet_gate, 0.0, voltage)["cdd"]
        pfet = context.table("pfet", corner).at_vgs(length, pfet_gate, 0.0, vdd - voltage)["cdd"]
    except TableError as error:
        raise SizingError(f"a tap at {voltage:.3f} V at {corner} lies outside the tables: {error}") from None
    return switches.nfet_width * nfet + switches.pfet_width * pfet


def tree_network(context, string_corner, switches, bits, corner, code, load):
    codes = 2 ** bits
    vdd = context.corners[corner].vdd
    index = {("tap", position): position for position in range(codes + 1)}
    for output in ("p", "n"):
        for level in range(1, bits + 1):
            for position in range(2 ** (bits - level)):
                index[output, level, position] = len(index)
    size = len(index)
    conductance = np.zeros((size, size))
    capacitance = np.zeros(size)
    source = np.zeros(size)

    def join(first, second, value):
        conductance[first, first] += value
        conductance[second, second] += value
        conductance[first, second] -= value
        conductance[second, first] -= value

    # string, its ends on the rails
    for position in range(codes):
        join(position, position + 1, 1 / string_corner.unit)
        capacitance[position] += string_corner.unit_capacitance
        capacitance[position + 1] += string_corner.unit_capacitance
    conductance[0, 0] += 1 / string_corner.end
    conductance[codes, codes] += 1 / string_corner.end
    source[codes] += vdd / string_corner.end
    capacitance[0] += string_corner.end_capacitance
    capacitance[codes] += string_corner.end_capacitance

    # each node of a tree sits at the tap that its closed path reaches
    for output in ("p", "n"):
        for level in range(bits):
            for position in range(2 ** (bits - level)):
                child = position if level == 0 else index[output, level, position]
                parent = index[output, level + 1, position // 2]
                closed = (code >> level & 1) == (position & 1)
                voltage = string_corner.taps[(position << level) | (code & ((1 << level) - 1))]
                if closed:
                    join(child, parent, tap_conductance(context, corner, voltage, switches.nfet_width,
                                                        switches.pfet_width, switches.length))
                gate = device_capacitance(context, corner, voltage, closed, switches)
                capacitance[child] += gate
                capacitance[parent] += gate
        capacitance[index[output, bits, 0]] += load
    outputs = [index[output, bits, 0] for output in ("p", "n")]
    return conductance, capacitance, source, outputs


def settling(context, string_corner, switches, bits, corner, load):
    # both outputs step from code 0 to full scale; the network is linear about the final code
    codes = 2 ** bits
    start, _, source, _ = tree_network(context, string_corner, switches, bits, corner, 0, load)
    final, capacitance, final_source, outputs = tree_network(context, string_corner, switches, bits, corner,
                                                             codes - 1, load)
    before = np.linalg.solve(start, source)
    after = np.linalg.solve(final, final_source)
    scale = 1 / np.sqrt(capacitance)
    rates, modes = np.linalg.eigh(final * scale[:, None] * scale[None, :])
    weights = modes.T @ ((before - after) / scale)
    half_lsb = string_corner.lsb / 2

    def error(output, time):
        return float(scale[output] * np.sum(modes[output] * weights * np.exp(-rates * time)))

    slowest = 1 / rates.min()
    worst = 0.0
    for output in outputs:
        times = np.linspace(0, 60 * slowest, 6001)
        amplitudes = scale[output] * (modes[output] * weights) @ np.exp(-np.outer(rates, times))
        outside = np.nonzero(np.abs(amplitudes) > half_lsb)[0]
        if len(outside) == 0:
            continue
        low, high = times[outside[-1]], times[min(outside[-1] + 1, len(times) - 1)]
        for _ in range(60):
            middle = (low + high) / 2
            if abs(error(output, middle)) > half_lsb:
                low = middle
            else:
                high = middle
        worst = max(worst, high)
    return worst


def candidate(context, variant, request):
    found = Candidate(variant)
    try:
        found.string = size_string(context, variant, request)
        found.switches = size_switches(context, found.string, request)
    except SizingError as error:
        found.reason = str(error)
        return found
    load = context.spec["bench", "output_load"]
    for corner in CORNERS:
        found.settling[corner] = settling(context, found.string.corners[corner], found.switches, request.bits, corner,
                                          load)
    target = context.spec["bench", "settling_time"]
    slowest = max(CORNERS, key=lambda corner: found.settling[corner])
    if found.settling[slowest] > target:
        found.reason = (f"settles in {found.settling[slowest] * 1e6:.3g} us at {slowest}, over the "
                        f"{target * 1e6:g} us aimed at")
    return found


def size(context, request):
    # the narrowest resistor that settles in time draws the least string current
    candidates = []
    for variant in WIDTHS:
        found = candidate(context, variant, request)
        candidates.append(found)
        if not found.reason:
            design = Design(request, found.string, found.switches, found.settling, candidates)
            design.groups = groups(design, context.spec)
            return design
    reasons = "; ".join(f"{found.variant}: {found.reason}" for found in candidates)
    raise SizingError(f"no res_xhigh_po width sizes {request.bits} bits within the settling target of "
                      f"{context.spec['bench', 'settling_time'] * 1e6:g} us: {reasons}")


def ports(bits):
    codes = [f"code{output}[{bit}]" for output in ("p", "n") for bit in reversed(range(bits))]
    return ["vdd", "vss"] + codes + ["vtunep", "vtunen"]


def groups(design, spec):
    bits, codes = design.request.bits, design.request.codes
    variant = design.string.variant
    unit, end = design.string.unit_length, design.string.end_length
    string = Group([f"string of {codes} unit resistors, tap k the output of code k"])
    for position in range(codes):
        upper = "top" if position == codes - 1 else f"tap{position + 1}"
        string.devices.append(Resistor(f"xru{position}", variant, (upper, f"tap{position}", "vss"), unit))
    ends = Group(["end resistors, equal so that the span is centred on vdd/2 and follows vdd"],
                 [Resistor("xrtop", variant, ("vdd", "top", "vss"), end),
                  Resistor("xrbot", variant, ("tap0", "vss", "vss"), end)])

    rule = "by rule"
    inverters = Group(["code complements, one inverter a bit"])
    nwidth, pwidth, length = (spec["inverter", "nfet_width"], spec["inverter", "pfet_width"],
                              spec["inverter", "length"])
    for output in ("p", "n"):
        for bit in reversed(range(bits)):
            code, complement = f"code{output}[{bit}]", f"{output}bar{bit}"
            inverters.devices += [
                Mos(f"xi{output}{bit}n", "nfet", (complement, code, "vss", "vss"), nwidth, length, 1, RULE, rule),
                Mos(f"xi{output}{bit}p", "pfet", (complement, code, "vdd", "vdd"), pwidth, length, 1, RULE, rule)]

    switches = design.switches
    trees = []
    for output in ("p", "n"):
        tree = Group([f"tree of vtune{output}, one level a bit, the MSB at the output"])
        for bit in range(bits):
            code, complement = f"code{output}[{bit}]", f"{output}bar{bit}"
            for position in range(2 ** (bits - bit)):
                child = f"tap{position}" if bit == 0 else f"{output}{bit}_{position}"
                parent = f"vtune{output}" if bit == bits - 1 else f"{output}{bit + 1}_{position // 2}"
                high, low = (code, complement) if position & 1 else (complement, code)
                name = f"x{output}{bit}_{position}"
                tree.devices += [
                    Mos(f"{name}n", "nfet", (child, high, parent, "vss"), switches.nfet_width, switches.length, 1,
                        SWITCH),
                    Mos(f"{name}p", "pfet", (child, low, parent, "vdd"), switches.pfet_width, switches.length, 1,
                        SWITCH)]
        trees.append(tree)
    return [string, ends, inverters] + trees
