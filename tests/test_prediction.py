import json
import math
import os

import pytest

from conftest import ROOT, fake_tool
from tansel import cli
from tansel.size import check
from tansel.size.check import CheckError, Comparison, compare

DEVICE = {"kind": "pfet", "nets": ["an", "inp", "tail", "tail"], "role": "saturated",
          "gm": 100e-6, "gds": 1e-6, "vgs": 1.0}


def test_sized_netlist_meets_its_prediction(sized_design, capsys):
    status = cli.main(["predict", "preamp", "--design", str(sized_design)])
    output = capsys.readouterr().out
    assert "prediction test pass" in output, output
    assert status == 0


def prediction(**device):
    return {"devices": {"xm1": dict(DEVICE, **device)}, "figures": {"gain": 10.0, "vn_100k_nv": 12.0}}


def simulated(block=None, **device):
    figures = {"xm1": {"gm": 100e-6, "gds": 1e-6, "vgs": 1.0, "id": 10e-6}}
    figures["xm1"].update(device)
    figures["block"] = dict({"gain": 10.0, "vn_100k_nv": 12.0}, **(block or {}))
    return figures


def failed(comparisons):
    return sorted((c.item, c.quantity) for c in comparisons if not c.passed)


@pytest.mark.parametrize("quantity, inside, outside", [
    ("gm", [100e-6 * 1.149, 100e-6 * 0.851], [100e-6 * 1.151, 100e-6 * 0.849]),
    ("gds", [1e-6 * 1.249, 1e-6 * 0.751], [1e-6 * 1.251, 1e-6 * 0.749]),
    ("vgs", [1.0299, 0.9701], [1.0301, 0.9699]),
])
def test_device_tolerance_each_side(quantity, inside, outside):
    for value in inside:
        assert failed(compare(prediction(), simulated(**{quantity: value}))) == []
    for value in outside:
        assert failed(compare(prediction(), simulated(**{quantity: value}))) == [("xm1", quantity)]


@pytest.mark.parametrize("figure", ["gain", "vn_100k_nv"])
def test_block_tolerance_each_side(figure):
    for factor in (1.149, 0.851):
        assert failed(compare(prediction(), simulated(block={figure: 12.0 * factor if figure != "gain" else
                                                            10.0 * factor}))) == []
    for factor in (1.151, 0.849):
        base = 10.0 if figure == "gain" else 12.0
        assert failed(compare(prediction(), simulated(block={figure: base * factor}))) == [("block", figure)]


def test_switch_held_by_gds_alone():
    switch = prediction(role="switch")
    assert failed(compare(switch, simulated(gm=300e-6, vgs=1.5))) == []
    assert failed(compare(switch, simulated(gds=1.3e-6))) == [("xm1", "gds")]


def test_rule_device_is_printed_not_judged():
    rule = prediction(role="rule")
    comparisons = compare(rule, simulated(gm=500e-6, gds=9e-6))
    assert failed(comparisons) == []
    assert [c.judged for c in comparisons if c.item == "xm1"] == [False]


def test_rule_switch_is_printed_by_its_conductance():
    switch = prediction(role="rule")
    del switch["devices"]["xm1"]["gm"]
    [comparison] = [c for c in compare(switch, simulated(gds=3e-6)) if c.item == "xm1"]
    assert (comparison.quantity, comparison.judged, comparison.passed) == ("gds", False, True)


def test_nan_simulation_fails():
    assert failed(compare(prediction(), simulated(gm=math.nan))) == [("xm1", "gm")]


def test_device_missing_from_simulation_fails():
    with pytest.raises(CheckError, match="no simulated figures of xm1"):
        compare(prediction(), {"block": {"gain": 10.0, "vn_100k_nv": 12.0}})


OPERATING = {"xm1": DEVICE}
GOOD = """v(xdut.xcore.an) = 1.600000e+00
v(inp) = 1.300000e+00
v(xdut.xcore.tail) = 2.300000e+00
@m.xdut.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] = 2.700000e-04
@m.xdut.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds] = 2.100000e-06
@m.xdut.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] = -1.500000e-05
"""


def test_operating_point_parse():
    figures = check.parse_operating(GOOD, OPERATING)
    assert figures["xm1"]["gm"] == pytest.approx(270e-6)
    assert figures["xm1"]["id"] == pytest.approx(15e-6)
    assert figures["xm1"]["vgs"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("@m.xdut.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds] = 2.100000e-06\n", ""), "no gds of xm1"),
    (GOOD.replace("v(xdut.xcore.tail) = 2.300000e+00\n", ""), "no voltage of net tail"),
    (GOOD.replace("2.700000e-04", "2.7x"), "not a number"),
    ("", "no voltage"),
])
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(CheckError, match=message):
        check.parse_operating(text, OPERATING)


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 values of gain_db"),
    ("gain_db = 20.1\ngain_db = 20.2\n", "printed 2 values"),
    ("gain_db = nan\n", "gain_db = nan"),
    ("gain_db = failed\n", "not a number"),
])
def test_garbled_figure_fails(text, message):
    with pytest.raises(CheckError, match=message):
        check.parse_figure(text, "gain_db")


def test_missing_or_garbled_prediction_fails(tmp_path):
    with pytest.raises(CheckError, match="no prediction"):
        check.read_prediction(tmp_path / "prediction.json")
    (tmp_path / "prediction.json").write_text("{\"devices\": {}")
    with pytest.raises(CheckError, match="not a readable prediction"):
        check.read_prediction(tmp_path / "prediction.json")


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'gain_db = 20'\n", "echo 'Error: no such vector'\n"])
def test_failed_ngspice_run_fails_the_test(sized_design, tmp_path, monkeypatch, capsys, body):
    tools = fake_tool(tmp_path / "bin", "ngspice", body)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["predict", "preamp", "--design", str(sized_design)]) == 2
    assert "tansel:" in capsys.readouterr().err


def test_prediction_names_every_held_device(sized_design):
    data = json.loads((sized_design / "prediction.json").read_text())
    held = {name for name, device in data["devices"].items() if device["role"] == "saturated"}
    assert {"xm1", "xm2", "xt", "xlfn", "xlfp", "xlcn", "xlcp", "xpa", "xpb", "xnr"} <= held
    assert data["devices"]["xo1n"]["role"] == "switch"
    assert data["devices"]["xmd"]["role"] == "rule"


def test_faulted_noise_prediction_meets_simulation(sized_design, tmp_path):
    from tansel.spice import read_corners, corner_header, run_deck

    # the input_pair_halved fault's own patch, applied to a copy of the sized netlist
    data = json.loads((sized_design / "prediction.json").read_text())
    netlist = (sized_design / "preamp.spice").read_text()
    patch = (ROOT / "tests" / "faults" / "input_pair_halved.patch").read_text()
    removed = [line[1:] for line in patch.splitlines() if line.startswith("-x")]
    added = [line[1:] for line in patch.splitlines() if line.startswith("+x")]
    assert len(removed) == 2 and all(line in netlist for line in removed)
    for old, new in zip(removed, added):
        netlist = netlist.replace(old, new)
    (tmp_path / "preamp.spice").write_text(netlist)
    (tmp_path / "clockgen.spice").write_text((sized_design / "clockgen.spice").read_text())

    corner = read_corners(ROOT / "signoff" / "preamp.limits.toml")["ss_hot"]
    deck = check.bench_deck(corner_header(corner, tmp_path / "preamp.spice"), ROOT / "benches" / "preamp" / "noise.sp",
                            data["resistors"], data["input_common_mode"])
    result = run_deck(tmp_path / "run", "noise.sp", deck)
    simulated = check.parse_figure(result.stdout, "vn_100k_nv")
    predicted = data["corners"]["ss_hot"]["vn_100k_nv_input_pair_halved"]
    assert abs(simulated / predicted - 1) <= 0.15, (predicted, simulated)


def test_noise_bench_without_a_replica_fails(tmp_path):
    bench = tmp_path / "noise.sp"
    text = (ROOT / "benches" / "preamp" / "noise.sp").read_text()
    bench.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xrepfixed ")) + "\n")
    with pytest.raises(CheckError, match="lacks one of the resistor replicas"):
        check.bench_deck("", bench, {"xrlp": 26.5, "xrsp": 9.45, "xrcp": 18.95}, 1.3)


def test_bench_replicas_follow_the_sized_lengths():
    deck = check.bench_deck("", ROOT / "benches" / "preamp" / "noise.sp", {"xrlp": 30, "xrsp": 11, "xrcp": 21}, 1.4)
    assert "xrepgain gainsize 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=30\n" in deck
    assert "xrepfixed fixedsize 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=11\n" in deck
    assert "xrep replica 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=21\n" in deck
    assert "vcm common 0 1.4\n" in deck
