import klayout.db as db
import pytest

from tansel import cli, netlist

from conftest import ROOT

NETLIST = ROOT / "design" / "trimdac" / "trimdac.spice"


def run_layout(root, netlist_path=NETLIST):
    return cli.main(["layout", "trimdac", "--netlist", str(netlist_path), "--out", str(root / "gds"),
                     "--work", str(root / "work"), "--views", str(root / "views")])


def left_behind(root):
    return sorted(path.relative_to(root) for path in root.rglob("*") if path.is_file() and path.suffix != ".spice")


def edited(root, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = root / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("trimdac")
    assert run_layout(root) == 0
    return root


def test_layout_writes_gds_and_lef(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "gds" / "trimdac.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["trimdac"]
    assert (drawn / "views" / "trimdac.lef").read_text().startswith("VERSION 5.7")


def test_every_port_is_labelled_in_the_top_cell(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "gds" / "trimdac.gds"))
    shapes = layout.top_cell().shapes(layout.find_layer(70, 5))
    labels = sorted(shape.text_string for shape in shapes.each() if shape.is_text())
    assert labels == sorted(netlist.parse(NETLIST)["trimdac"].ports)


def test_abstract_names_every_port(drawn):
    text = (drawn / "views" / "trimdac.lef").read_text()
    for port in netlist.parse(NETLIST)["trimdac"].ports:
        assert f"  PIN {port}\n" in text, port


def test_missing_netlist_leaves_nothing(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert run_layout(tmp_path, missing) == 2
    assert str(missing) in capsys.readouterr().err
    assert left_behind(tmp_path) == []


def test_garbled_netlist_leaves_nothing(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\x00\x7f#%\nR1 a b\n")
    assert run_layout(tmp_path, path) == 2
    assert "outside any subcircuit" in capsys.readouterr().err
    assert left_behind(tmp_path) == []


def test_netlist_without_the_block_is_refused(tmp_path, capsys):
    path = edited(tmp_path, ".subckt trimdac ", ".subckt nokit_dac ")
    assert run_layout(tmp_path, path) == 2
    assert "has no subcircuit 'trimdac'" in capsys.readouterr().err
    assert left_behind(tmp_path) == []


def test_device_outside_the_floorplan_is_refused(tmp_path, capsys):
    path = edited(tmp_path, ".ends", "xextra tap5 tap6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3\n.ends")
    assert run_layout(tmp_path, path) == 2
    assert "the floorplan does not place xextra" in capsys.readouterr().err
    assert left_behind(tmp_path) == []


def test_missing_end_resistor_is_refused(tmp_path, capsys):
    path = edited(tmp_path, "xrtop vdd top vss", "* xrtop vdd top vss")
    assert run_layout(tmp_path, path) == 2
    assert "the floorplan places xrtop, which the netlist does not have" in capsys.readouterr().err


def test_broken_string_is_refused(tmp_path, capsys):
    path = edited(tmp_path, "xru7 tap8 tap7 vss", "xru7 tap9 tap7 vss")
    assert run_layout(tmp_path, path) == 2
    assert "xru7 and xru8 do not share a tap" in capsys.readouterr().err


def test_failure_removes_stale_outputs(tmp_path):
    for folder, suffix in (("gds", "gds"), ("views", "lef")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"trimdac.{suffix}").write_text("stale\n")
    assert run_layout(tmp_path, tmp_path / "absent.spice") == 2
    assert left_behind(tmp_path) == []
