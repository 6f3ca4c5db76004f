import os
import sys
import tomllib

import klayout.db as db
import pytest

from tansel import cli, netlist
from tansel.errors import TanselError
from tansel.layout import devices as generators
from tansel.layout import preamp

from conftest import ROOT, fake_tool

NETLIST = ROOT / "design" / "preamp" / "preamp.spice"
PORTS = ("vdd", "vss", "inp", "inn", "vcm", "drvp", "drvn", "outp", "outn", "clk")
NFET = generators.Cell("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 0.5, 1)
RESISTOR = generators.Cell("sky130_fd_pr__res_xhigh_po_1p41", 0, 10.0, 1)


def run_layout(root, netlist_path=NETLIST, block="preamp"):
    return cli.main(["layout", block, "--netlist", str(netlist_path), "--out", str(root / "gds"),
                     "--work", str(root / "work"), "--views", str(root / "views")])


def outputs(root):
    return sorted(root.glob("gds/*.gds")) + sorted(root.glob("views/*.lef"))


def stale_outputs(root):
    for folder, suffix in (("gds", "gds"), ("views", "lef")):
        (root / folder).mkdir()
        for name in ("preamp", "preamp_core"):
            (root / folder / f"{name}.{suffix}").write_text("stale\n")


def fake_magic(folder, line):
    return fake_tool(folder, "magic", f"echo '{line}'\nexit 0\n")


def fake_kit(root, monkeypatch):
    folder = root / "pdk" / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.magicrc").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")


def flatten_text(root, text):
    path = root / "top.spice"
    path.write_text(text)
    return netlist.flatten(netlist.parse(path), "top")


def real_devices():
    return netlist.flatten(netlist.parse(NETLIST), "preamp_core")


def test_unknown_block_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert run_layout(tmp_path, block="nokit_block") == 2
    assert "no layout generator for block 'nokit_block'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_missing_netlist_is_named(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert run_layout(tmp_path, missing) == 2
    assert str(missing) in capsys.readouterr().err
    assert outputs(tmp_path) == []


def test_missing_magic_removes_stale_outputs(tmp_path, monkeypatch, capsys):
    stale_outputs(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run_layout(tmp_path) == 2
    assert "Magic (magic) is not on PATH" in capsys.readouterr().err
    assert outputs(tmp_path) == []


@pytest.mark.parametrize("line", ["Error: no generator sky130_fd_pr__nfet_g5v0d10v5",
                                  "tansel-error nfet_w2_l0p5_nf1: bad value for nf"])
def test_magic_error_fails_the_run(tmp_path, monkeypatch, capsys, line):
    stale_outputs(tmp_path)
    fake_kit(tmp_path, monkeypatch)
    tools = fake_magic(tmp_path / "bin", line)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert run_layout(tmp_path) == 2
    assert line in capsys.readouterr().err
    assert outputs(tmp_path) == []


def test_missing_klayout_removes_stale_outputs(tmp_path, monkeypatch, capsys):
    import tansel.layout

    stale_outputs(tmp_path)
    for name in ("klayout", "klayout.db"):
        monkeypatch.setitem(sys.modules, name, None)
    for name in ("preamp", "draw", "lef"):
        monkeypatch.delitem(sys.modules, f"tansel.layout.{name}", raising=False)
        monkeypatch.delattr(tansel.layout, name, raising=False)
    assert run_layout(tmp_path) == 2
    assert "klayout.db is not installed" in capsys.readouterr().err
    assert outputs(tmp_path) == []


@pytest.fixture
def drawn(tmp_path):
    for cell in (NFET, RESISTOR):
        (tmp_path / f"{cell.name}.gds").write_bytes(b"")
    return tmp_path


def test_magic_log_missing_a_cell_fails(drawn):
    log = f"tansel-wrote {NFET.name}\n"
    with pytest.raises(generators.MagicError, match=f"no layout of {RESISTOR.name}"):
        generators.check_magic_log(log, [NFET, RESISTOR], drawn)


def test_magic_log_without_its_file_fails(drawn):
    (drawn / f"{RESISTOR.name}.gds").unlink()
    log = f"tansel-wrote {NFET.name}\ntansel-wrote {RESISTOR.name}\n"
    with pytest.raises(generators.MagicError, match=f"no layout of {RESISTOR.name}"):
        generators.check_magic_log(log, [NFET, RESISTOR], drawn)


def test_garbled_magic_log_fails(drawn):
    log = "Magic 8.3\n\x00\x7f#%\ntansel-wr\nSegmentation fault\n"
    with pytest.raises(generators.MagicError, match="no layout of"):
        generators.check_magic_log(log, [NFET, RESISTOR], drawn)


def test_magic_exit_status_fails(drawn):
    log = f"tansel-wrote {NFET.name}\ntansel-wrote {RESISTOR.name}\n"
    with pytest.raises(generators.MagicError, match="status 139"):
        generators.check_magic_log(log, [NFET, RESISTOR], drawn, returncode=139)


def test_good_magic_log_returns_paths(drawn):
    log = f"Loading \"devices.tcl\" from command line.\ntansel-wrote {NFET.name}\ntansel-wrote {RESISTOR.name}\n"
    paths = generators.check_magic_log(log, [NFET, RESISTOR], drawn)
    assert paths == {cell.name: drawn / f"{cell.name}.gds" for cell in (NFET, RESISTOR)}


def test_unknown_model_is_named(tmp_path):
    text = ".subckt top a b\nxq a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="xq: no layout generator for 'sky130_fd_pr__nfet_01v8'"):
        flatten_text(tmp_path, text)


@pytest.mark.parametrize("text, message", [
    (".subckt top a b\nxq a b b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n", "xq: a MOSFET needs four nets"),
    (".subckt top a b\nxr a b sky130_fd_pr__res_xhigh_po_1p41 l=10\n.ends\n", "xr: a resistor needs three nets"),
    (".subckt part a b c\n.ends\n.subckt top a b\nxi a b part\n.ends\n", "xi: 2 nets for the 3 ports of part"),
])
def test_wrong_port_count_is_refused(tmp_path, text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        flatten_text(tmp_path, text)


@pytest.mark.parametrize("value", [
    "abc",
    "1..5",
])
def test_unreadable_value_is_refused(tmp_path, value):
    text = f".subckt top a b\nxq a b b b sky130_fd_pr__nfet_g5v0d10v5 w={value} l=1\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=f"xq: cannot read the value '{value}'"):
        flatten_text(tmp_path, text)


def test_preamp_netlist_flattens():
    devices = {device.name: device for device in real_devices()}
    assert len(devices) == 265
    assert len([name for name in devices if name.startswith("xclock.")]) == 210
    inverter = devices["xclock.xin.xp"]
    assert (inverter.w, inverter.l) == (2.0, 0.5)


def test_cells_keep_the_netlist_fingers():
    devices = {device.name: device for device in real_devices()}
    assert devices["xt"].fingers == 24 and devices["xt"].w > 4
    for device in devices.values():
        if device.kind != "res":
            cell = generators.mos_cell(device.kind, device.w, device.l, device.fingers)
            assert (cell.width, cell.length, cell.count) == (device.w, device.l, device.fingers), device.name


@pytest.mark.parametrize("finger, fingers, message", [
    (12.005, 1, "wider than 12"),
    (1.995, 2, "too narrow"),
    (4.003, 1, "off the"),
])
def test_unfit_finger_is_refused(finger, fingers, message):
    with pytest.raises(TanselError, match=message):
        generators.mos_cell("nfet", finger, 1.0, fingers)


def test_finger_count_must_be_whole(tmp_path):
    text = ".subckt top a b\nxq a b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1.5\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="not a finger count"):
        flatten_text(tmp_path, text)


def test_stripes_keep_the_length():
    for device in real_devices():
        if device.kind == "res":
            cell = generators.resistor_cell(device.model, device.l)
            assert cell.length * cell.count == pytest.approx(device.l), device.name


def test_layout_writes_gds_and_lef(tmp_path):
    assert run_layout(tmp_path) == 0
    for path in ("gds/preamp.gds", "gds/preamp_core.gds", "views/preamp.lef", "views/preamp_core.lef"):
        assert (tmp_path / path).is_file(), path

    # top cells
    for name in ("preamp", "preamp_core"):
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]

    # port labels on met3.label
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "preamp.gds"))
    top = layout.cell("preamp")
    shapes = top.shapes(layout.find_layer(70, 5))
    assert sorted(shape.text_string for shape in shapes.each() if shape.is_text()) == sorted(PORTS)


@pytest.mark.parametrize("finger, fingers", [(12.0, 1), (2.0, 2)])
def test_finger_at_its_limit_is_drawn(finger, fingers):
    assert generators.mos_cell("nfet", finger, 1.0, fingers).count == fingers


def netlist_copy(root, old, new):
    for name in ("preamp.spice", "clockgen.spice"):
        text = (NETLIST.parent / name).read_text()
        if name == "preamp.spice":
            assert old in text
            text = text.replace(old, new)
        (root / name).write_text(text)
    return root / "preamp.spice"


def test_floorplan_refuses_a_missing_switch(tmp_path, capsys):
    line = "xresetn inn resetb vcm vcm sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
    assert run_layout(tmp_path, netlist_copy(tmp_path, line, "")) == 2
    assert "the floorplan places xresetn, which the netlist does not have" in capsys.readouterr().err
    assert outputs(tmp_path) == []


@pytest.mark.parametrize("line, message", [
    ("xresetn inn resetb vcm vcm", "xresetn inn resetb vss vcm"),
    ("xresetn inn resetb vcm vcm", "xresetn inp resetb vcm vcm"),
])
def test_floorplan_refuses_a_miswired_switch(tmp_path, capsys, line, message):
    assert run_layout(tmp_path, netlist_copy(tmp_path, line, message)) == 2
    assert "xresetn" in capsys.readouterr().err
    assert outputs(tmp_path) == []


def test_reset_switch_wells_and_clock_band(tmp_path):
    assert run_layout(tmp_path) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "preamp_core.gds"))
    core = layout.cell("preamp_core")
    boxes = {}
    for instance in core.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.dbbox())
    pair_name = preamp.pair_cell({device.name: device for device in real_devices()}).name
    pair = boxes[pair_name]
    left, right = sorted(boxes["pfet_w1_l0p5_nf1"], key=lambda box: box.left)

    # one switch on each side of the pair, 2.1 um from its n-well, level with its middle
    assert pytest.approx(min(box.left for box in pair) - left.right) == 2.1
    assert pytest.approx(right.left - max(box.right for box in pair)) == 2.1
    middle = (min(box.bottom for box in pair) + max(box.top for box in pair)) / 2
    assert left.bottom < middle < right.top
    assert pytest.approx((left.center().y + right.center().y) / 2, abs=0.01) == middle

    # the clock band lies below the resistors, the pair above everything
    clock = [box for name, found in boxes.items() if name.startswith(("nfet_w1_l0p5", "nfet_w0p42"))
             for box in found]
    resistors = [box for name, found in boxes.items() if name.startswith("res_") for box in found]
    assert max(box.top for box in clock) < min(box.bottom for box in resistors)
    assert min(box.bottom for box in pair) > max(box.top for name, found in boxes.items()
                                                  if name != pair_name and not name.startswith("pfet_w1_l0p5")
                                                  for box in found)


def area_limit():
    limits = tomllib.loads((ROOT / "signoff" / "preamp.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["name"] == "area"]
    return row["max"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:preamp_area in signoff/pending: the block's bounding box is 56,975 um2 against the "
                          "stretch row's 40,000 um2")
def test_block_meets_the_area_row(tmp_path):
    assert run_layout(tmp_path) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "preamp.gds"))
    box = layout.top_cell().dbbox()
    print(f"area_um2 = {box.width() * box.height():.0f}")
    assert box.width() * box.height() <= area_limit()
