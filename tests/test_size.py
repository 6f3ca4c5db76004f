import re
import subprocess
import sys

import pytest

from conftest import ROOT
from tansel.size import spec as specification
from tansel.size.run import OUTPUTS, size_preamp

SPEC = ROOT / "specs" / "preamp.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
CLOCKGEN = ROOT / "design" / "preamp" / "clockgen.spice"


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
    path = tmp_path / "spec.toml"
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])
    return path


def test_spec_file_reads():
    values = specification.load(SPEC)
    assert values["pair", "length"] == 1.0
    assert values["pair", "noise_target"] == pytest.approx(14.4e-9)
    assert values["loads", "degeneration"] == pytest.approx(14e3)
    assert values["bench", "bridge_capacitance"] == pytest.approx(120.3e-15)


@pytest.mark.parametrize("key, value, message", [
    ("pair.length", None, "missing key pair.length"),
    ("pair.colour", '"red"', "unknown key pair.colour"),
    ("pair.length", '"1 kohm"', "wrong unit"),
    ("loads.degeneration", '"14 um"', "wrong unit"),
    ("pair.length", "1", "needs a unit"),
    ("pair.fingers", '"16 um"', "must be a bare number"),
    ("pair.gm_id", '"eighteen /V"', "not a number followed by a unit"),
    ("pair.gm_id", '"30 /V"', "outside 5 to 25"),
    ("output_switch.nfet_length", '"0.5 um"', "outside 1 to 20"),
    ("pair.fingers", "16.5", "whole number"),
])
def test_spec_errors(tmp_path, key, value, message):
    with pytest.raises(specification.SpecError, match=message):
        specification.load(spec_with(tmp_path, key, value))


def test_unknown_section_and_garbled_file(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text() + "\n[opamp]\ngain = 3\n")
    with pytest.raises(specification.SpecError, match=r"unknown key \[opamp\]"):
        specification.load(path)
    path.write_text("[pair\n")
    with pytest.raises(specification.SpecError, match="not readable TOML"):
        specification.load(path)
    with pytest.raises(specification.SpecError, match="no spec file"):
        specification.load(tmp_path / "missing.toml")


def test_limits_are_read_not_repeated(tmp_path):
    rows = specification.read_limits(LIMITS)
    assert (rows["gain"]["min"], rows["gain"]["max"]) == (18.5, 21.5)
    assert "gain" not in SPEC.read_text().split("[bench]")[0].replace("gm_id", "")
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace('name = "bandwidth"', 'name = "bw"'))
    with pytest.raises(specification.SpecError, match="lacks the row bandwidth"):
        specification.read_limits(broken)


def outputs_left(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def size_into(folder, spec, lut):
    return size_preamp(spec, LIMITS, lut, folder, CLOCKGEN, "tansel size preamp --spec test")


def test_missing_table_stops_and_leaves_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "preamp.spice").write_text("* stale\n")
    with pytest.raises(Exception, match="no table of nfet_g5v0d10v5 at corner tt"):
        size_into(out, SPEC, tmp_path / "empty")
    assert outputs_left(out) == []


@pytest.mark.parametrize("key, value, message", [
    ("pair.length", '"1.1 um"', r"L = 1.1 um is not on the table's grid"),
    ("pair.gm_id", '"24 /V"', r"gm/ID = 24 /V is outside"),
])
def test_values_outside_the_tables_stop(tmp_path, sizing_tables, key, value, message):
    out = tmp_path / "out"
    with pytest.raises(Exception, match=message):
        size_into(out, spec_with(tmp_path, key, value), sizing_tables)
    assert outputs_left(out) == []


def test_unmet_target_names_row_and_amount(tmp_path, sizing_tables):
    out = tmp_path / "out"
    with pytest.raises(Exception, match=r"no size meets the noise target at ss_hot: the best is \d+\.\d+ nV/rtHz "
                                        r"at [0-9.]+ uA, \d+\.\d+ nV/rtHz over the 5\.00 aimed at"):
        size_into(out, spec_with(tmp_path, "pair.noise_target", '"5 nV/rtHz"'), sizing_tables)
    assert outputs_left(out) == []


def test_unmet_limit_names_row_and_amount(tmp_path, sizing_tables):
    out = tmp_path / "out"
    with pytest.raises(Exception, match=r"no size meets spec:bandwidth: [0-9.e+]+ Hz predicted at ss_hot, "
                                        r"[0-9.e+]+ Hz under the limit of 2e\+06"):
        size_into(out, spec_with(tmp_path, "bench.output_load", '"3 pF"'), sizing_tables)
    assert outputs_left(out) == []


def test_cli_reports_error_without_partial_netlist(tmp_path, capsys):
    from tansel import cli

    out = tmp_path / "out"
    status = cli.main(["size", "preamp", "--spec", str(spec_with(tmp_path, "pair.length", None)),
                       "--out", str(out)])
    assert status == 2
    assert "missing key pair.length" in capsys.readouterr().err
    assert outputs_left(out) == []


def test_sized_design_files(sized_design):
    netlist = (sized_design / "preamp.spice").read_text()
    assert netlist.splitlines()[0] == "* made by tansel size preamp --spec specs/preamp.toml"
    assert "made by: tansel size preamp --spec specs/preamp.toml" in (sized_design / "preamp.sch").read_text()
    report = (sized_design / "sizing.md").read_text()
    assert report.splitlines()[0] == "<!-- made by tansel size preamp --spec specs/preamp.toml -->"
    for heading in ("## Block", "## Devices", "## Resistors", "## Check run at tt"):
        assert heading in report
    assert set(OUTPUTS) <= {path.name for path in sized_design.iterdir()}


def test_committed_netlist_is_the_sized_one(sized_design):
    for name in ("preamp.spice", "preamp.sch", "preamp.sym", "clockgen.sym"):
        assert (ROOT / "design" / "preamp" / name).read_text() == (sized_design / name).read_text(), name


def fake_predictions(**by_corner):
    from tansel.size.preamp import Prediction

    base = {"gain_db": 20.0, "f3db_hz": 3e6, "vn_100k_nv": 12.0, "idd_ua": 50.0}
    return {corner: Prediction(corner, figures=dict(base, **changes)) for corner, changes in by_corner.items()}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_limit_check_names_the_worst_corner(order):
    from tansel.size.preamp import Context, check_limits

    context = Context({}, specification.read_limits(LIMITS), {}, {}, {})
    changes = {"tt": {"vn_100k_nv": 15.2}, "ss_hot": {"vn_100k_nv": 15.9}}
    with pytest.raises(Exception, match=r"spec:noise: 15\.9 nV/rtHz predicted at ss_hot, 0\.9 nV/rtHz over"):
        check_limits(context, fake_predictions(**{corner: changes[corner] for corner in order}))
    changes = {"tt": {"gain_db": 18.4}, "ss_hot": {"gain_db": 18.45}}
    with pytest.raises(Exception, match=r"spec:gain: 18\.4 dB predicted at tt, 0\.1 dB under"):
        check_limits(context, fake_predictions(**{corner: changes[corner] for corner in order}))


@pytest.mark.parametrize("figure, value, passes", [
    ("gain_db", 18.49, False), ("gain_db", 18.51, True), ("gain_db", 21.51, False), ("gain_db", 21.49, True),
    ("f3db_hz", 1.99e6, False), ("f3db_hz", 2.01e6, True), ("vn_100k_nv", 15.01, False),
    ("vn_100k_nv", 14.99, True), ("idd_ua", 150.1, False), ("idd_ua", 149.9, True),
])
def test_limit_check_just_each_side(figure, value, passes):
    from tansel.size.preamp import Context, check_limits

    context = Context({}, specification.read_limits(LIMITS), {}, {}, {})
    predictions = fake_predictions(tt={figure: value}, ff_cold={})
    if passes:
        check_limits(context, predictions)
    else:
        with pytest.raises(Exception, match="no size meets"):
            check_limits(context, predictions)


def test_bench_node_sets_start_at_the_setpoint():
    setpoint = specification.load(ROOT / "specs" / "preamp.toml")["cmfb", "setpoint"]
    for bench in sorted((ROOT / "benches" / "preamp").glob("*.sp")):
        lines = [line for line in bench.read_text().splitlines() if line.startswith(".nodeset")]
        factors = [float(factor) for line in lines for factor in re.findall(r"=\{([\d.]+)\*vdd\}", line)]
        if lines:
            assert factors and all(factor == setpoint for factor in factors), bench.name


def test_bench_resistor_replicas_match_the_netlist():
    netlist = (ROOT / "design" / "preamp" / "preamp.spice").read_text()
    length = {name: re.search(rf"^{name} .* l=(\S+)$", netlist, re.M).group(1) for name in ("xrlp", "xrsp", "xrcp")}
    replicas = {"xrepgain": "xrlp", "xrepfixed": "xrsp", "xrep": "xrcp"}
    for bench in ("ac", "noise"):
        text = (ROOT / "benches" / "preamp" / f"{bench}.sp").read_text()
        for replica, resistor in replicas.items():
            found = re.search(rf"^{replica} \S+ 0 0 sky130_fd_pr__res_xhigh_po w=1\.41 l=(\S+)$", text, re.M)
            if found:
                assert found.group(1) == length[resistor], f"{bench}.sp {replica}"


def test_sizing_refuses_a_narrow_finger_from_the_tables(sizing_tables):
    from tansel.lut.table import Library
    from tansel.size.devices import Mos, Operating, SizingError

    operating = Operating(Library(sizing_tables), "tt")
    narrow = Mos("xnarrow", "nfet", (), 3.95, 2.0)
    with pytest.raises(SizingError, match="a finger of 3.95 um is narrower than 4 um"):
        operating.point(narrow, 1.0, 1.0)
    assert operating.point(Mos("xwide", "nfet", (), 4.0, 2.0), 1.0, 1.0)["id"] > 0
