import klayout.db as db
import pytest

from tansel import cli
from tansel.layout import structure, trimdac
from tansel.layout.draw import LAYERS, LayoutError

from conftest import ROOT

STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2")
GOOD = [(0, 0)] + [(tap + 1, tap) for tap in range(4)] + [(4, 4)]


def draw_string(path, stripes, last_shift=0.0, extra=None, extra_first=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("string")

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def extra_row():
        # a row of loose polyres bodies, (count, bottom, width, height) in um, beside the string
        count, bottom, width, height = extra
        for index in range(count):
            box("polyres", 2.0 * index - width / 2, bottom, 2.0 * index + width / 2, bottom + height)

    if extra and extra_first:
        extra_row()

    # each stripe is a 1.41 by 3.3 um body between two heads; every head climbs to met3 and up to a
    # met4 bar of its net, one bar a net
    spans = {}
    for index, (upper, lower) in enumerate(stripes):
        x = 2.0 * index + (last_shift if index == len(stripes) - 1 else 0.0)
        box("poly", x - 0.705, -2.0, x + 0.705, 5.3)
        box("polyres", x - 0.705, 0.0, x + 0.705, 3.3)
        for net, head_x, head_y in ((upper, x - 0.4, 4.3), (lower, x + 0.4, -1.0)):
            for name in STACK:
                box(name, head_x - 0.15, head_y - 0.15, head_x + 0.15, head_y + 0.15)
            level = 20.0 + net
            box("met3", head_x - 0.2, head_y - 0.2, head_x + 0.2, level + 0.2)
            box("via3", head_x - 0.1, level - 0.1, head_x + 0.1, level + 0.1)
            low, high = spans.get(net, (head_x, head_x))
            spans[net] = (min(low, head_x), max(high, head_x))
    for net, (low, high) in spans.items():
        level = 20.0 + net
        box("met4", low - 0.2, level - 0.2, high + 0.2, level + 0.2)
    if extra and not extra_first:
        extra_row()
    layout.write(str(path))
    return path


def findings(path):
    return {finding.name: finding.passed for finding in structure.check_trimdac(path)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("trimdac")
    trimdac.layout_trimdac(ROOT / "design" / "trimdac" / "trimdac.spice", root / "gds", root / "work",
                           root / "views")
    return root / "gds" / "trimdac.gds"


def test_drawn_layout_passes(drawn, capsys):
    assert cli.main(["structure", "trimdac", "--gds", str(drawn)]) == 0
    output = capsys.readouterr().out
    assert output.count("pass ") == 3
    assert "64 units in string order" in output


@pytest.mark.parametrize("column", [0, 65])
def test_drawn_layout_without_a_dummy_fails(drawn, tmp_path, column):
    layout = structure.read(drawn)
    top = layout.top_cell()
    unit = layout.cell("res_xhigh_po_1p41_l3p3_nx1").cell_index()
    placed = sorted((instance for instance in top.each_inst() if instance.cell_index == unit),
                    key=lambda instance: instance.trans.disp.x)
    assert len(placed) == 66
    placed[column].delete()
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    result = findings(path)
    assert not result["dummies"]
    assert result["string order"]


def test_string_just_inside_passes(tmp_path):
    assert findings(draw_string(tmp_path / "row.gds", GOOD)) == {"string": True, "dummies": True,
                                                                 "string order": True}


@pytest.mark.parametrize("stripes", [GOOD[1:], GOOD[:-1]], ids=["left", "right"])
def test_missing_dummy_fails(tmp_path, stripes):
    result = findings(draw_string(tmp_path / "row.gds", stripes))
    assert not result["dummies"]
    assert result["string order"]


def test_dummy_left_open_fails(tmp_path):
    result = findings(draw_string(tmp_path / "row.gds", [(8, 9)] + GOOD[1:]))
    assert not result["dummies"]


@pytest.mark.parametrize("shift, passed", [(0.0, True), (0.005, False), (-0.005, False)])
def test_dummy_off_the_pitch_fails(tmp_path, shift, passed):
    assert findings(draw_string(tmp_path / "row.gds", GOOD, shift))["dummies"] is passed


def test_units_out_of_order_fail(tmp_path):
    stripes = [GOOD[0], GOOD[1], GOOD[3], GOOD[2], GOOD[4], GOOD[5]]
    result = findings(draw_string(tmp_path / "row.gds", stripes))
    assert result["dummies"]
    assert not result["string order"]


def test_unit_shorted_fails(tmp_path):
    stripes = [GOOD[0], GOOD[1], (2, 2), (3, 2), GOOD[4], GOOD[5]]
    assert not findings(draw_string(tmp_path / "row.gds", stripes))["string order"]


def test_layout_without_a_string_fails(tmp_path):
    result = structure.check_trimdac(draw_string(tmp_path / "row.gds", GOOD[:2]))
    assert [finding.passed for finding in result] == [False]


def test_missing_layout_is_refused(tmp_path, capsys):
    assert cli.main(["structure", "trimdac", "--gds", str(tmp_path / "absent.gds")]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_layout_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(LayoutError, match="cannot read"):
        structure.check_trimdac(path)


def draw_bodies(path, rows):
    # rows: (count, bottom, width, height) in um, each a row of equal polyres bodies at a 3 um pitch,
    # drawn in the order given
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bodies")
    for count, bottom, width, height in rows:
        for index in range(count):
            top.shapes(layout.layer(*LAYERS["polyres"])).insert(db.DBox(3.0 * index, bottom, 3.0 * index + width,
                                                                       bottom + height))
    layout.write(str(path))
    return structure.read(path)


SIX = (6, 0.0, 1.41, 3.3)
FOUR = (4, 10.0, 1.41, 3.3)


@pytest.mark.parametrize("rows", [(SIX, FOUR), (FOUR, SIX), ((6, 10.0, 1.41, 3.3), (4, 0.0, 1.41, 3.3))],
                         ids=["six-first", "four-first", "six-above"])
def test_string_row_is_the_longer_row(tmp_path, rows):
    row = structure.string_row(draw_bodies(tmp_path / "rows.gds", rows))
    assert len(row) == 6
    assert [box.left for box in row] == [3000 * index for index in range(6)]


@pytest.mark.parametrize("rows", [((5, 0.0, 1.41, 3.3), (5, 10.0, 1.0, 2.0)),
                                  ((5, 10.0, 1.0, 2.0), (5, 0.0, 1.41, 3.3)),
                                  ((5, 10.0, 1.41, 3.3), (5, 0.0, 1.0, 2.0)),
                                  ((5, 0.0, 1.0, 2.0), (5, 10.0, 1.41, 3.3))],
                         ids=["larger-first-below", "smaller-first-above", "larger-first-above", "smaller-first-below"])
def test_rows_that_tie_fail(tmp_path, rows):
    # two rows of five: neither is the string, whichever is drawn first and whichever lies lower
    result = structure.string_findings(draw_bodies(tmp_path / "rows.gds", rows))
    assert [(finding.name, finding.passed) for finding in result] == [("string", False)]
    assert "2 rows of equal resistors tie" in result[0].detail
    assert "5 of 1.41 by 3.3 um" in result[0].detail and "5 of 1 by 2 um" in result[0].detail


@pytest.mark.parametrize("first", [True, False], ids=["extra-row-first", "extra-row-last"])
def test_string_beside_a_shorter_row_passes(tmp_path, first):
    # the good string of six with a row of four loose bodies below it, drawn before or after it
    result = findings(draw_string(tmp_path / "row.gds", GOOD, extra=(4, -10.0, 1.41, 3.3), extra_first=first))
    assert result == {"string": True, "dummies": True, "string order": True}
