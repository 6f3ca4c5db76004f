import json
import math
import os
import random
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from conftest import ROOT, fake_tool
from tansel import cli, netlist
from tansel.linearity import endpoint_fit
from tansel.size import run, spec as specification, trimdac
from tansel.size.devices import SizingError
from tansel.size.resistors import GRID_UM, KitError, kit_models, measure_corners, read_mismatch

SPEC = ROOT / "specs" / "trimdac.toml"
LIMITS = ROOT / "signoff" / "trimdac.limits.toml"
GENERATOR = "tansel size trimdac --bits 6 --range 0.3"
OUTPUTS = set(run.TRIMDAC_OUTPUTS)


def spec_with(tmp_path, key, value):
    section, name = key.split(".")
    text = SPEC.read_text()
    block = re.search(rf"^\[{section}\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    body = block.group(1)
    if value is None:
        body = re.sub(rf"^{name} = .*\n", "", body, flags=re.M)
    elif re.search(rf"^{name} = ", body, re.M):
        body = re.sub(rf"^{name} = .*$", f"{name} = {value}", body, flags=re.M)
    else:
        body = f"{name} = {value}\n" + body
    path = tmp_path / "trimdac.toml"
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])
    return path


def load(path):
    return specification.load(path, specification.TRIMDAC_KEYS, set())


@pytest.fixture(scope="module")
def context(sizing_tables):
    found = run.trimdac_context(SPEC, LIMITS, sizing_tables)
    found.lines = measure_corners(list(found.corners.values()))
    return found


def test_spec_file_reads():
    values = load(SPEC)
    assert values["string", "limit_share"] == 0.5
    assert values["switch", "length"] == 0.5
    assert values["bench", "output_load"] == pytest.approx(1e-12)
    assert values["bench", "settling_time"] == pytest.approx(20e-6)


@pytest.mark.parametrize("key, value, message", [
    ("string.limit_share", None, "missing key string.limit_share"),
    ("switch.colour", '"red"', "unknown key switch.colour"),
    ("bench.settling_time", '"20 kohm"', "wrong unit"),
    ("switch.length", "0.5", "needs a unit"),
    ("string.limit_share", "1.5", "outside 0.1 to 1"),
])
def test_spec_errors(tmp_path, key, value, message):
    with pytest.raises(specification.SpecError, match=message):
        load(spec_with(tmp_path, key, value))


def test_limits_are_read_from_the_locked_file(tmp_path):
    assert specification.read_linearity_limits(LIMITS) == {"dnl": 0.25, "inl": 0.5, "samples": 40}
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace('name = "inl"', 'name = "integral"'))
    with pytest.raises(specification.SpecError, match="lacks the row inl with max and samples"):
        specification.read_linearity_limits(broken)


def test_kit_mismatch_terms():
    mismatch = read_mismatch()
    assert (mismatch.body, mismatch.head, mismatch.length_offset) == (0.0464, 0.063, 0.0592)


def test_kit_model_of_another_form_is_refused(tmp_path):
    for name in ("models_global.spice", "models_resistors.spice"):
        shutil.copyfile(kit_models() / name, tmp_path / name)
    path = tmp_path / "models_resistors.spice"
    path.write_text(path.read_text().replace("/sqrt(w*l*mult)", "/sqrt(w*l)"))
    with pytest.raises(KitError, match="no longer draws its body mismatch"):
        read_mismatch(tmp_path)
    (tmp_path / "models_global.spice").unlink()
    with pytest.raises(KitError, match="models_global.spice is missing"):
        read_mismatch(tmp_path)


@pytest.mark.parametrize("bits, passes", [("0", False), ("1", True), ("8", True), ("9", False), ("6.5", False),
                                          ("six", False)])
def test_bits_just_each_side(bits, passes):
    if passes:
        assert trimdac.read_request(bits, "0.3").bits == int(bits)
    else:
        with pytest.raises(SizingError, match="--bits"):
            trimdac.read_request(bits, "0.3")


@pytest.mark.parametrize("span, passes", [("0", False), ("-0.1", False), ("1e-6", True), ("nan", False),
                                          ("abc", False)])
def test_range_above_zero(span, passes):
    if passes:
        assert trimdac.read_request("6", span).span == float(span)
    else:
        with pytest.raises(SizingError, match="--range"):
            trimdac.read_request("6", span)


def test_range_just_each_side_of_the_headroom(context):
    corner, vdd, needed = trimdac.headroom(context)
    assert corner == "ss_hot" and vdd == 3.0
    assert 2.0 < needed < 2.6
    trimdac.check_headroom(context, trimdac.Request(6, vdd - needed - 1e-4))
    with pytest.raises(SizingError, match=r"is not below .* the switches' headroom"):
        trimdac.check_headroom(context, trimdac.Request(6, vdd - needed + 1e-4))


def test_range_just_each_side_of_the_tables(context):
    # at ff_cold, 3.6 V, the span's ends reach the 2 V end of the VSB axis at (2 * 2 / 3.6 - 1) * 3.3 V
    largest = (2 * 2.0 / 3.6 - 1) * 3.3
    trimdac.check_tables(context, trimdac.Request(6, largest - 1e-4))
    with pytest.raises(SizingError, match="beyond the tables' VSB axis of 0 to 2 V"):
        trimdac.check_tables(context, trimdac.Request(6, largest + 1e-4))


def test_expected_worst_of_known_cases():
    # the mean magnitude of one unit normal draw is sqrt(2/pi); 1.358 is the Kolmogorov 95% point
    assert trimdac.expected_worst_normal(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-4)
    assert trimdac.kolmogorov(1.358) == pytest.approx(0.95, abs=5e-4)
    assert trimdac.linearity_factors(2, 40) == (0.0, 0.0)


def test_linearity_factors_against_drawn_strings():
    # draw strings of 64 units with a 2% spread, 400 sets of 40 samples, through the project's endpoint fit
    rng = random.Random(7)
    sigma, codes, samples, sets = 0.02, 64, 40, 400
    worst_dnl, worst_inl = [], []
    for _ in range(sets):
        dnl = inl = 0.0
        for _ in range(samples):
            taps, voltage = [], 0.0
            for _ in range(codes):
                taps.append(voltage)
                voltage += 1 + rng.gauss(0, sigma)
            fit = endpoint_fit(taps)
            dnl, inl = max(dnl, fit.worst_dnl), max(inl, fit.worst_inl)
        worst_dnl.append(dnl)
        worst_inl.append(inl)
    dnl_factor, inl_factor = trimdac.linearity_factors(codes, samples)
    assert sum(worst_dnl) / sets / sigma == pytest.approx(dnl_factor, rel=0.03)
    assert sum(worst_inl) / sets / sigma == pytest.approx(inl_factor, rel=0.03)


def test_unit_is_the_shortest_within_the_share(context):
    length = trimdac.unit_length(context, "1p41", 64)
    factors = trimdac.linearity_factors(64, 40)
    share = context.spec["string", "limit_share"]

    def worst(corner, at):
        sigma = trimdac.unit_sigma(context.lines[corner]["1p41"], context.mismatch, 1.41, at)
        return sigma * factors[0], sigma * factors[1]

    assert all(worst(corner, length)[1] <= share * 0.5 for corner in trimdac.CORNERS)
    assert all(worst(corner, length)[0] <= share * 0.25 for corner in trimdac.CORNERS)
    assert any(worst(corner, round(length - GRID_UM, 4))[1] > share * 0.5 for corner in trimdac.CORNERS)


def test_end_resistors_put_the_range_across_the_string(context):
    string = trimdac.size_string(context, "1p41", trimdac.Request(6, 0.3))
    tt = string.corners["tt"]
    assert tt.lsb * 64 == pytest.approx(0.3, rel=1e-3)
    assert tt.span == pytest.approx(63 * 0.3 / 64, rel=1e-3)
    assert tt.taps[0] + tt.taps[-1] == pytest.approx(3.3)


def test_switches_are_the_narrowest_within_the_share(context):
    request = trimdac.Request(6, 0.3)
    string = trimdac.size_string(context, "1p41", request)
    switches = trimdac.size_switches(context, string, request)
    share = context.spec["switch", "resistance_share"]
    assert all(switches.tree_resistance[corner] <= share * switches.source_resistance[corner]
               for corner in trimdac.CORNERS)
    narrower = replace(switches, nfet_width=switches.nfet_width - GRID_UM, pfet_width=switches.pfet_width - GRID_UM)
    over = [6 / trimdac.tap_conductance(context, corner, voltage, narrower.nfet_width, narrower.pfet_width,
                                        narrower.length) > share * switches.source_resistance[corner]
            for corner in trimdac.CORNERS for voltage in string.corners[corner].taps[:64]]
    assert any(over)


def test_settling_target_just_each_side(context):
    request = trimdac.Request(6, 0.3)
    found = trimdac.candidate(context, "1p41", request)
    slowest = max(found.settling.values())
    assert found.reason == "" and slowest < 20e-6
    for target, accepted in ((slowest * 0.999, False), (slowest * 1.001, True)):
        spec = dict(context.spec)
        spec["bench", "settling_time"] = target
        again = trimdac.candidate(replace(context, spec=spec), "1p41", request)
        assert (again.reason == "") == accepted, again.reason
        assert accepted or "over the" in again.reason


def outputs_left(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def stale(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).write_text("stale\n")
    return folder


def refused(arguments, out, capsys, message):
    status = cli.main(["size", "trimdac", *arguments, "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 2
    assert error.startswith("tansel: ") and re.search(message, error), error
    assert outputs_left(out) == []


@pytest.mark.parametrize("arguments, message", [
    (["--bits", "0", "--range", "0.3"], "--bits 0 is outside 1 to 8"),
    (["--bits", "9", "--range", "0.3"], "--bits 9 is outside 1 to 8"),
    (["--bits", "6", "--range", "0"], "--range 0 must be a span in volts above 0"),
    (["--bits", "6"], "needs --bits and --range"),
    (["--bits", "6", "--range", "0.3", "--colour", "red"], "unknown option --colour red"),
])
def test_bad_request_leaves_nothing(tmp_path, capsys, arguments, message):
    refused(arguments, stale(tmp_path / "out"), capsys, message)


def test_range_past_the_headroom_leaves_nothing(tmp_path, capsys, sizing_tables):
    refused(["--bits", "6", "--range", "0.75"], stale(tmp_path / "out"), capsys, "switches' headroom")


def test_range_past_the_tables_leaves_nothing(tmp_path, capsys, sizing_tables):
    refused(["--bits", "6", "--range", "0.4"], stale(tmp_path / "out"), capsys, "beyond the tables' VSB axis")


def test_missing_or_garbled_spec_leaves_nothing(tmp_path, capsys):
    refused(["--bits", "6", "--range", "0.3", "--spec", str(tmp_path / "absent.toml")], stale(tmp_path / "out"),
            capsys, "no spec file")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[string\n")
    refused(["--bits", "6", "--range", "0.3", "--spec", str(garbled)], stale(tmp_path / "out"), capsys,
            "not readable TOML")


def test_missing_table_leaves_nothing(tmp_path, capsys):
    refused(["--bits", "6", "--range", "0.3", "--lut", str(tmp_path / "empty")], stale(tmp_path / "out"), capsys,
            "no table of nfet_g5v0d10v5")


def test_missing_ngspice_leaves_nothing(tmp_path, capsys, monkeypatch, sizing_tables):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    refused(["--bits", "6", "--range", "0.3"], stale(tmp_path / "out"), capsys, "ngspice is not on PATH")


def test_failing_ngspice_leaves_nothing(tmp_path, capsys, monkeypatch, sizing_tables):
    tools = fake_tool(tmp_path / "bin", "ngspice", "echo 'Error: no such model'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    refused(["--bits", "6", "--range", "0.3"], stale(tmp_path / "out"), capsys, "the resistor run at tt failed")


def test_failing_check_run_leaves_nothing(tmp_path, capsys, monkeypatch, sizing_tables):
    # the resistor runs pass through to ngspice; the check run's decks fail
    real = shutil.which("ngspice")
    tools = fake_tool(tmp_path / "bin", "ngspice",
                      f'if [ "$2" = resistors.sp ]; then exec "{real}" "$@"; fi\necho "Error: no such vector"\n'
                      f'exit 1\n')
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    refused(["--bits", "6", "--range", "0.3"], stale(tmp_path / "out"), capsys, r"the \w+ run failed")


def test_sized_design_files(sized_trimdac):
    assert OUTPUTS <= {path.name for path in sized_trimdac.iterdir()}
    assert (sized_trimdac / "trimdac.spice").read_text().splitlines()[0] == f"* made by {GENERATOR}"
    for name in ("trimdac.sch", "trimdac.sym"):
        assert (sized_trimdac / name).read_text().splitlines()[0] == \
            f"v {{xschem version=3.4.7 file_version=1.2 made by: {GENERATOR}"
    report = (sized_trimdac / "sizing.md").read_text()
    assert report.splitlines()[0] == f"<!-- made by {GENERATOR} -->"
    for heading in ("## Resistor width", "## Mismatch", "## String", "## Switches", "## Settling", "## Devices",
                    "## Check run at tt"):
        assert heading in report


def test_committed_views_are_the_sized_ones(sized_trimdac):
    for name in ("trimdac.spice", "trimdac.sch", "trimdac.sym"):
        assert (ROOT / "design" / "trimdac" / name).read_text() == (sized_trimdac / name).read_text(), name


def test_netlist_holds_the_planned_circuit(sized_trimdac):
    path = sized_trimdac / "trimdac.spice"
    cells = netlist.parse(path)
    assert list(cells) == ["trimdac"]
    ports = ["vdd", "vss"] + [f"code{side}[{bit}]" for side in "pn" for bit in range(5, -1, -1)] + \
        ["vtunep", "vtunen"]
    assert cells["trimdac"].ports == ports
    assert all(words[0].startswith("x") and not any(word.startswith("m=") for word in words)
               for words in cells["trimdac"].lines)
    devices = netlist.flatten(cells, "trimdac")
    resistors = [device for device in devices if device.kind == "res"]
    assert len(resistors) == 66 and {device.nets["body"] for device in resistors} == {"vss"}
    assert len({device.model for device in resistors}) == 1
    units = [device for device in resistors if device.name.startswith("xru")]
    ends = [device for device in resistors if device.name in ("xrtop", "xrbot")]
    assert len(units) == 64 and len({device.l for device in units}) == 1
    assert len(ends) == 2 and ends[0].l == ends[1].l > units[0].l

    # each tap feeds one gate of each tree and nothing else
    for tap in range(64):
        touching = [device for device in devices if f"tap{tap}" in device.nets.values() and device.kind != "res"]
        assert sorted(device.name for device in touching) == sorted(
            f"x{side}0_{tap}{kind}" for side in "pn" for kind in "np"), tap
    inverters = [device for device in devices if device.name.startswith("xi")]
    assert len(inverters) == 24
    assert {device.nets["g"] for device in inverters} == set(ports[2:14])


def test_xschem_netlists_the_sized_devices(sized_trimdac, tmp_path):
    from test_schematic import by_name, xschem_netlist

    folder = tmp_path / "schematic"
    folder.mkdir()
    for name in ("trimdac.sch", "trimdac.sym"):
        shutil.copyfile(sized_trimdac / name, folder / name)
    output = xschem_netlist(folder, tmp_path / "home", "trimdac")
    drawn = netlist.parse(output)
    assert drawn["trimdac"].ports == netlist.parse(sized_trimdac / "trimdac.spice")["trimdac"].ports
    expected = by_name(netlist.flatten(netlist.parse(sized_trimdac / "trimdac.spice"), "trimdac"))
    assert by_name(netlist.flatten(drawn, "trimdac")) == expected


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:trimdac_span_codes in signoff/pending: the sizing sets 64 LSB equal to --range, so "
                          "code 0 to code 63 spans 295.3 mV at tt for --range 0.3 (design review R22)")
def test_range_spans_code_0_to_the_last_code(sized_trimdac):
    prediction = json.loads((sized_trimdac / "prediction.json").read_text())
    assert prediction["figures"]["span_v"] == pytest.approx(prediction["range_v"], rel=1e-3)
