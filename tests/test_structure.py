import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from tansel import cli, netlist
from tansel.layout import preamp, structure
from tansel.layout.draw import LAYERS, LayoutError

from conftest import ROOT

STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")


def draw_row(path, pattern, shift=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("row")

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    # one diffusion row; A fingers reach an m3 bar labelled inp above it, B fingers one labelled inn below
    width = 2.0 * len(pattern)
    box("diff", -1.0, 0.0, width - 1.0, 4.0)
    box("psdm", -1.2, -0.2, width - 0.8, 4.2)
    last = pattern.rindex("B") if "B" in pattern else -1
    for index, letter in enumerate(pattern):
        x = 2.0 * index + (shift if index == last else 0.0)
        box("poly", x - 0.25, -2.0, x + 0.25, 6.0)
        if letter in "AB":
            y, bar = (5.5, 20.0) if letter == "A" else (-1.5, -20.0)
            for name in STACK:
                box(name, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            box("met3", x - 0.2, min(y, bar), x + 0.2, max(y, bar))
    for name, bar in (("inp", 20.0), ("inn", -20.0)):
        box("met3", -1.0, bar - 0.2, width, bar + 0.2)
        top.shapes(layout.layer(*LAYERS["met3.label"])).insert(db.DText(name, db.DTrans(0.0, bar)))
    layout.write(str(path))
    return path


def findings(path):
    return {finding.name: finding for finding in structure.pair_findings(structure.read(path))}


def draw_switches(path, switches=("inp", "inn"), shared=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("switches")

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def contact(x, y, upper="met3"):
        for name in STACK[:STACK.index(upper) + 1]:
            box(name, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def vcm_link(x, y):
        contact(x, y)
        box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box("met4", -25.2, y - 0.2, x + 0.2, y + 0.2)
        box("via3", -25.1, y - 0.1, -24.9, y + 0.1)

    # inp on a bar above, inn on one below, vcm on a column at the left reached on metal 4
    for name, x0, y0, x1, y1, x, y in (("inp", -20.0, 19.8, 12.0, 20.2, -20.0, 20.0),
                                        ("inn", -2.0, -20.2, 30.0, -19.8, 30.0, -20.0),
                                        ("vcm", -25.2, -30.0, -24.8, 30.0, -25.0, 30.0)):
        box("met3", x0, y0, x1, y1)
        top.shapes(layout.layer(*LAYERS["met3.label"])).insert(db.DText(name, db.DTrans(x, y)))

    # the pair, gate A on inp and gate B on inn, in one n-well
    box("diff", -1.0, 0.0, 9.0, 4.0)
    box("psdm", -1.2, -0.2, 9.2, 4.2)
    box("nwell", -2.0, -1.0, 10.0, 5.0)
    for x, y, bar in ((2.0, 5.5, 20.0), (6.0, -1.5, -20.0)):
        box("poly", x - 0.25, -2.0, x + 0.25, 6.0)
        contact(x, y)
        box("met3", x - 0.2, min(y, bar), x + 0.2, max(y, bar))

    # a switch from inp to vcm above the pair on the left, one from inn below it on the right
    places = {"inp": (-8.0, 9.0, 20.0), "inn": (16.0, -9.0, -20.0)}
    for name in switches:
        x, y, bar = places[name]
        inward = 1.0 if name == "inp" else -1.0
        box("diff", x - 2.0, y - 1.0, x + 2.0, y + 1.0)
        box("psdm", x - 2.2, y - 1.2, x + 2.2, y + 1.2)
        box("poly", x - 0.25, y - 2.0, x + 0.25, y + 2.0)
        contact(x + inward * 1.5, y)
        box("met3", x + inward * 1.5 - 0.2, min(y, bar), x + inward * 1.5 + 0.2, max(y, bar))
        vcm_link(x - inward * 1.5, y)
        if name in shared:
            box("nwell", min(x - 3.0, -2.0), min(y - 2.0, -1.0), max(x + 3.0, 10.0), max(y + 2.0, 5.0))
        else:
            box("nwell", x - 3.0, y - 2.0, x + 3.0, y + 2.0)
    layout.write(str(path))
    return path


def reset_finding(path):
    [finding] = structure.reset_findings(structure.read(path))
    assert finding.name == "reset switches"
    return finding


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    preamp.layout_preamp(ROOT / "design" / "preamp" / "preamp.spice", root / "gds", root / "work", root / "views")
    return root / "gds" / "preamp.gds"


def test_preamp_layout_passes(drawn, capsys):
    assert cli.main(["structure", "preamp", "--gds", str(drawn)]) == 0
    assert capsys.readouterr().out.count("pass ") == 5


def test_switches_in_wells_of_their_own_pass(tmp_path):
    finding = reset_finding(draw_switches(tmp_path / "switches.gds"))
    assert finding.passed, finding.detail


@pytest.mark.parametrize("present, missing", [(("inp",), "inn"), (("inn",), "inp"), ((), "inp")])
def test_missing_switch_fails(tmp_path, present, missing):
    finding = reset_finding(draw_switches(tmp_path / "switches.gds", present))
    assert not finding.passed
    assert f"no switch from {missing} to vcm" in finding.detail


@pytest.mark.parametrize("shared", ["inp", "inn"])
def test_switch_in_the_pair_well_fails(tmp_path, shared):
    finding = reset_finding(draw_switches(tmp_path / "switches.gds", shared=(shared,)))
    assert not finding.passed
    assert finding.detail == f"the switch from {shared} to vcm lies in the input pair's n-well"


def test_switch_outside_any_well_fails(tmp_path):
    path = draw_switches(tmp_path / "switches.gds")
    layout = structure.read(path)
    top = layout.top_cell()
    wells = top.shapes(layout.find_layer(*LAYERS["nwell"]))
    for shape in list(wells.each()):
        if shape.bbox().left > 10000:
            wells.erase(shape)
    layout.write(str(path))
    finding = reset_finding(path)
    assert not finding.passed
    assert finding.detail == "the switch from inn to vcm lies in no n-well"


def test_switches_without_labels_fail(tmp_path):
    path = draw_switches(tmp_path / "switches.gds")
    layout = structure.read(path)
    layout.clear_layer(layout.find_layer(*LAYERS["met3.label"]))
    layout.write(str(path))
    finding = reset_finding(path)
    assert not finding.passed
    assert finding.detail == "no net labelled inp or inn or vcm"


def test_removed_reset_switch_fails_the_check(drawn, tmp_path, capsys):
    layout = structure.read(drawn)
    core = layout.cell("preamp_core")
    devices = {device.name: device for device in netlist.flatten(netlist.parse(ROOT / "design" / "preamp" /
                                                                               "preamp.spice"), "preamp_core")}
    pair_name = preamp.pair_cell(devices).name
    switches = [instance for instance in core.each_inst() if instance.cell.name == "pfet_w1_l0p5_nf1"
                and instance.dbbox().left > max(other.dbbox().right for other in core.each_inst()
                                                if other.cell.name == pair_name)]
    assert len(switches) == 1
    switches[0].delete()
    path = tmp_path / "removed.gds"
    layout.write(str(path))
    assert cli.main(["structure", "preamp", "--gds", str(path)]) == 1
    assert "FAIL reset switches: no switch from inn to vcm" in capsys.readouterr().out


def test_garbled_layout_fails_the_command(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    assert cli.main(["structure", "preamp", "--gds", str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_ring_without_its_p_taps_fails(drawn, tmp_path):
    layout = structure.read(drawn)
    core = layout.cell("preamp_core")
    tap = layout.find_layer(*LAYERS["tap"])
    implant = db.Region(core.shapes(layout.find_layer(*LAYERS["psdm"])))
    for shape in list(core.shapes(tap).each()):
        if not (db.Region(shape.polygon) & implant).is_empty():
            core.shapes(tap).erase(shape)
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    result = {finding.name: finding for finding in structure.deep_well_findings(structure.read(path))}
    assert not result["p+ ring"].passed
    assert result["deep n-well"].passed


def test_split_pair_fails_the_centroid(tmp_path, monkeypatch):
    monkeypatch.setattr(preamp, "PAIR_ROWS", ("AABB", "AABB"))
    preamp.layout_preamp(ROOT / "design" / "preamp" / "preamp.spice", tmp_path / "gds", tmp_path / "work",
                         tmp_path / "views")
    result = findings(tmp_path / "gds" / "preamp.gds")
    assert not result["common centroid"].passed
    assert result["dummies"].passed


@pytest.mark.parametrize("pattern, centred, dummies", [
    ("DABBAD", True, True),
    ("DAABBD", False, True),
    ("DBBAAD", False, True),
    ("ABBA", True, False),
    ("DABBA", True, False),
    ("ABBAD", True, False),
])
def test_one_row(tmp_path, pattern, centred, dummies):
    result = findings(draw_row(tmp_path / "row.gds", pattern))
    assert result["common centroid"].passed is centred
    assert result["dummies"].passed is dummies


@pytest.mark.parametrize("shift, centred", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_centroid_tolerance(tmp_path, shift, centred):
    result = findings(draw_row(tmp_path / "row.gds", "DABBAD", shift))
    assert result["common centroid"].passed is centred


def test_row_without_labels_fails(tmp_path):
    path = draw_row(tmp_path / "row.gds", "DABBAD")
    layout = structure.read(path)
    layout.clear_layer(layout.find_layer(*LAYERS["met3.label"]))
    layout.write(str(path))
    assert not findings(path)["common centroid"].passed


def test_layout_without_deep_well_fails(tmp_path):
    result = structure.deep_well_findings(structure.read(draw_row(tmp_path / "row.gds", "DABBAD")))
    assert [finding.passed for finding in result] == [False]


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="not found"):
        structure.read(tmp_path / "absent.gds")


def test_garbled_layout_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(LayoutError, match="cannot read"):
        structure.read(path)


def test_structure_of_another_block_is_refused(capsys):
    assert cli.main(["structure", "nokit_block"]) == 2
    assert "no layout structure check for block 'nokit_block'" in capsys.readouterr().err


def test_reset_switch_removed_fault_fails_the_check(tmp_path):
    # the fault's own patch, applied to a copy of the netlist and the layout code
    for folder in ("tansel", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "reset_switch_removed.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    command = [sys.executable, "-m", "tansel.cli"]
    subprocess.run(command + ["layout", "preamp"], cwd=tmp_path, env=environment, check=True, capture_output=True)
    result = subprocess.run(command + ["structure", "preamp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "FAIL reset switches: no switch from inn to vcm" in result.stdout.splitlines()
    assert result.stdout.count("pass ") == 4
