import klayout.db as db
import pytest

from tansel import cli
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


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    preamp.layout_preamp(ROOT / "design" / "preamp" / "preamp.spice", root / "gds", root / "work", root / "views")
    return root / "gds" / "preamp.gds"


def test_preamp_layout_passes(drawn, capsys):
    assert cli.main(["structure", "preamp", "--gds", str(drawn)]) == 0
    assert capsys.readouterr().out.count("pass ") == 4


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
