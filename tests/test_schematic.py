import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tansel import netlist
from tansel.errors import TanselError
from tansel.size.schematic import PIN_SYMBOLS, Symbol, read_symbol, with_mult, write_schematic

from conftest import CASES, ROOT

NETLIST = ROOT / "design" / "preamp" / "preamp.spice"
CLOCKGEN = ROOT / "design" / "preamp" / "clockgen.spice"
GENERATOR = "tansel size preamp --spec specs/preamp.toml"


def kit_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def xschem_netlist(folder, home, cell="preamp"):
    assert shutil.which("xschem"), "xschem is not on PATH"
    rcfile = kit_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"the PDK's xschemrc {rcfile} is missing"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit_root()), PDK="sky130A")

    # run in the schematic's folder: xschem finds clockgen.sym relative to its working directory
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1",
               "-o", str(folder), "--netlist_filename", f"{cell}.spice", f"{cell}.sch"]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    messages = result.stdout + result.stderr
    assert result.returncode == 0, messages
    assert "warning" not in messages.lower() and "error" not in messages.lower(), messages
    return folder / f"{cell}.spice"


def by_name(devices, prefix=""):
    def local(text):
        return text[len(prefix):] if text.startswith(prefix) else text

    return {local(device.name): (device.model, {terminal: local(net) for terminal, net in device.nets.items()},
                                 device.w, device.l, device.fingers, device.mult)
            for device in devices}


def test_xschem_netlists_the_sized_devices(tmp_path):
    folder = tmp_path / "schematic"
    written = write_schematic(NETLIST, folder, GENERATOR)
    assert sorted(path.name for path in written) == ["clockgen.sym", "preamp.sch", "preamp.sym"]
    assert sorted(path.name for path in folder.iterdir()) == ["clockgen.sym", "preamp.sch", "preamp.sym"]
    for path in written:
        assert path.read_text().splitlines()[0] == f"v {{xschem version=3.4.7 file_version=1.2 made by: {GENERATOR}"

    shutil.copyfile(CLOCKGEN, folder / "clockgen.spice")
    output = xschem_netlist(folder, tmp_path / "home")
    text = output.read_text()
    assert "IS MISSING" not in text, text
    assert "\n.subckt preamp vdd vss inp inn vcm drvp drvn outp outn clk\n" in text

    # the wrapper's instance xcore disappears in the drawing, one level deep
    expected = by_name(netlist.flatten(netlist.parse(NETLIST), "preamp"), "xcore.")
    drawn = by_name(netlist.flatten(netlist.parse(output), "preamp"))
    assert sorted(drawn) == sorted(expected)
    for name, device in expected.items():
        assert drawn[name] == device, name
    assert drawn["xlcn"][1]["g"] == "mirror"
    assert drawn["xclock.xo1.xp"][1]["d"] == "ph1"
    assert drawn["xm1"][4:] == (16, 16)
    assert re.search(r"^xm1 .* m=16 mult=16$", text, re.M), text


def test_generator_braces_are_escaped(tmp_path):
    write_schematic(NETLIST, tmp_path, "make {schematic}")
    assert (tmp_path / "preamp.sch").read_text().splitlines()[0].endswith(r"made by: make \{schematic\}")


def assert_nothing_written(folder):
    assert not (folder / "preamp.sch").exists()
    assert not list(folder.parent.rglob("*.partial"))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(TanselError, match="not found"):
        write_schematic(tmp_path / "absent.spice", tmp_path / "out", GENERATOR)
    assert_nothing_written(tmp_path / "out")


def test_netlist_without_core_is_refused(tmp_path):
    with pytest.raises(TanselError, match="no subcircuit 'preamp_core'"):
        write_schematic(CASES / "schematic" / "no_core.spice", tmp_path / "out", GENERATOR)
    assert_nothing_written(tmp_path / "out")


def test_unknown_model_is_refused(tmp_path):
    with pytest.raises(TanselError, match="xcm: no xschem symbol for the model 'sky130_fd_pr__cap_mim_m3_1'"):
        write_schematic(CASES / "schematic" / "unknown_model.spice", tmp_path / "out", GENERATOR)
    assert_nothing_written(tmp_path / "out")


def test_missing_kit_symbol_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(TanselError, match="xschem symbol .* is missing"):
        write_schematic(NETLIST, tmp_path / "out", GENERATOR)
    assert_nothing_written(tmp_path / "out")


@pytest.mark.parametrize("case, message", [
    ("m_without_mult.spice", "xm1: m=16 without mult=16"),
    ("mult_differs.spice", "xm1: mult=8 differs from m=16"),
])
def test_fingers_without_matching_mult_are_refused(tmp_path, case, message):
    with pytest.raises(TanselError, match=message):
        write_schematic(CASES / "schematic" / case, tmp_path / "out", GENERATOR)
    assert_nothing_written(tmp_path / "out")


def test_mult_is_added_beside_m():
    symbol = Symbol("sky130_fd_pr/nfet_g5v0d10v5.sym", [], "@name @pinlist @model W=@W m=@mult")
    assert with_mult(symbol) == "@name @pinlist @model W=@W m=@mult mult=@mult"
    symbol.lvs_format = "@name @pinlist @model W=@W mult=@mult m=@mult"
    assert with_mult(symbol) == symbol.lvs_format
    symbol.lvs_format = "@name @pinlist @model W=@W"
    with pytest.raises(TanselError, match="nfet_g5v0d10v5.sym: its lvs_format gives no m=@mult"):
        with_mult(symbol)


def test_block_symbol_pins_follow_the_ports(tmp_path):
    write_schematic(NETLIST, tmp_path, GENERATOR)
    symbol = read_symbol(tmp_path / "preamp.sym", "preamp.sym")
    assert [pin.name for pin in symbol.pins] == netlist.parse(NETLIST)["preamp"].ports
    assert [pin.direction for pin in symbol.pins] == ["inout", "inout", "in", "in", "inout", "out", "out", "out",
                                                      "out", "in"]
    assert [pin.name for pin in symbol.pins if pin.x > 0] == ["drvp", "drvn", "outp", "outn"]
    text = (tmp_path / "preamp.sym").read_text()
    assert 'format="@name @pinlist preamp"' in text


def test_xschem_netlists_an_instance_of_the_block(tmp_path):
    folder = tmp_path / "user"
    write_schematic(NETLIST, folder, GENERATOR)
    shutil.copyfile(NETLIST, folder / "preamp.spice")
    shutil.copyfile(CLOCKGEN, folder / "clockgen.spice")
    symbol = read_symbol(folder / "preamp.sym", "preamp.sym")

    # give each port a pin of its own direction: xschem exits 10, silently without a display, when a
    # net reaches an input pin and nothing drives it
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {preamp.sym} 200 0 0 0 {name=xamp}"]
    for number, pin in enumerate(symbol.pins, 1):
        flip = 1 if pin.x > 0 else 0
        lines.append(f"C {{{PIN_SYMBOLS[pin.direction]}}} {200 + pin.x:g} {pin.y:g} 0 {flip} "
                     f"{{name=p{number} lab=n_{pin.name}}}")
    lines.append("C {devices/code_shown.sym} 0 300 0 0 {name=s1 only_toplevel=false place=end "
                 "value=\".include preamp.spice\"}")
    (folder / "user.sch").write_text("\n".join(lines) + "\n")

    output = xschem_netlist(folder, tmp_path / "home", "user")
    subcircuits = netlist.parse(output)
    ports = subcircuits["preamp"].ports
    assert subcircuits["user"].ports == [f"n_{port}" for port in ports]
    instances = [words for words in subcircuits["user"].lines if words[0] == "xamp"]
    assert instances == [["xamp"] + [f"n_{port}" for port in ports] + ["preamp"]]
    devices = netlist.flatten(subcircuits, "user")
    assert len(devices) == len(netlist.flatten(netlist.parse(NETLIST), "preamp"))
    assert {device.nets["g"] for device in devices if device.name == "xamp.xcore.xm1"} == {"n_inp"}
