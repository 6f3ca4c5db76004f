import os
import shutil
import stat

import numpy as np
import pytest

from tansel import cli
from tansel.errors import TanselError
from tansel.lut import sweep

NFET = "nfet_g5v0d10v5"
SMALL = sweep.Grid(lengths=(1,), vgs_step=0.3)


def fake_ngspice(folder, body):
    folder.mkdir(exist_ok=True)
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n"
                    "if [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n"
                    + body)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return folder


def use_tools(monkeypatch, folder):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture(scope="module")
def real_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    corner = sweep.CORNERS["tt"][0]
    deck = sweep.write_deck(folder, NFET, corner, sweep.model_library(), SMALL)
    sweep.run_ngspice(folder, deck)
    return folder


def test_unknown_device_is_refused():
    with pytest.raises(TanselError, match="unknown device 'nokit'"):
        sweep.check_device("nokit", sweep.model_library())


def test_unknown_corner_is_refused():
    with pytest.raises(TanselError, match="unknown corner 'tf'"):
        sweep.select_corners(["tt", "tf"])


def test_corner_names_map_to_process_and_temperature():
    corners = sweep.select_corners(["ss", "ff", "tt", "ss"])
    assert [(c.name, c.process, c.temp) for c in corners] == [
        ("ss_hot", "ss", 125), ("ss_cold", "ss", -40), ("ff_cold", "ff", -40), ("ff_hot", "ff", 125),
        ("tt", "tt", 27)]


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TanselError, match="PDK_ROOT is not set"):
        sweep.model_library()


def test_missing_model_file_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TanselError, match="sky130.lib.spice does not exist"):
        sweep.model_library()


def test_kit_without_the_device_is_refused(tmp_path):
    library = tmp_path / "combined" / "sky130.lib.spice"
    (tmp_path / "combined" / "continuous").mkdir(parents=True)
    library.write_text("")
    (library.parent / "continuous" / "models_fet.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n")
    with pytest.raises(TanselError, match="no subcircuit sky130_fd_pr__nfet_g5v0d10v5"):
        sweep.check_device(NFET, library)


def test_missing_ngspice_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TanselError, match="ngspice is not on PATH"):
        sweep.build([NFET], ["tt"], tmp_path / "lut", grid=SMALL)


def test_failing_ngspice_leaves_no_table(monkeypatch, tmp_path):
    use_tools(monkeypatch, fake_ngspice(tmp_path / "bin", "echo 'Error: model library garbled'\nexit 1\n"))
    with pytest.raises(TanselError, match="ngspice failed.*model library garbled"):
        sweep.build([NFET], ["tt"], tmp_path / "lut", grid=SMALL, report=lambda line: None)
    assert not list((tmp_path / "lut").rglob("*.npz"))


def test_ngspice_that_stops_early_leaves_no_table(monkeypatch, tmp_path):
    use_tools(monkeypatch, fake_ngspice(tmp_path / "bin", "exit 0\n"))
    with pytest.raises(TanselError, match="stopped before the end"):
        sweep.build([NFET], ["tt"], tmp_path / "lut", grid=SMALL, report=lambda line: None)
    assert not list((tmp_path / "lut").rglob("*.npz"))


def test_truncated_output_leaves_no_table(monkeypatch, tmp_path, real_sweep):
    # the fake copies a real sweep's output and keeps two rows of one file
    body = (f"cp {real_sweep}/*.txt .\n"
            "head -n 3 dc_2_4.txt > cut && mv cut dc_2_4.txt\n"
            "echo 'lookup sweep finished'\n")
    use_tools(monkeypatch, fake_ngspice(tmp_path / "bin", body))
    with pytest.raises(TanselError, match="dc_2_4.txt is truncated or garbled"):
        sweep.build([NFET], ["tt"], tmp_path / "lut", grid=SMALL, report=lambda line: None)
    assert not list((tmp_path / "lut").rglob("*.npz"))


def test_real_sweep_parses(real_sweep):
    table = sweep.parse_sweep(real_sweep, NFET, SMALL)
    assert table["id"].shape == (1, len(sweep.VSB), len(sweep.VDS), len(SMALL.vgs))
    assert table["noise"].shape == (1, len(SMALL.noise_vgs), 3)
    assert np.all(table["id"][0, 0, -1, 1:] > table["id"][0, 0, -1, :-1])


def broken_copy(source, destination, name, edit):
    shutil.copytree(source, destination)
    path = destination / name
    path.write_text(edit(path.read_text()))
    return destination


def test_non_numeric_line_is_refused(real_sweep, tmp_path):
    def garble(text):
        lines = text.split("\n")
        lines[3] = lines[3].replace("e", "x", 1)
        return "\n".join(lines)
    folder = broken_copy(real_sweep, tmp_path / "run", "dc_0_0.txt", garble)
    with pytest.raises(TanselError, match="not numbers"):
        sweep.parse_sweep(folder, NFET, SMALL)


def test_missing_column_is_refused(real_sweep, tmp_path):
    folder = broken_copy(real_sweep, tmp_path / "run", "dc_1_1.txt",
                         lambda text: text.replace("[gds]", "[gdz]", 1))
    with pytest.raises(TanselError, match="unexpected columns"):
        sweep.parse_sweep(folder, NFET, SMALL)


def test_short_noise_file_is_refused(real_sweep, tmp_path):
    folder = broken_copy(real_sweep, tmp_path / "run", "noise_0.txt",
                         lambda text: "\n".join(text.split("\n")[:-3]))
    with pytest.raises(TanselError, match="noise_0.txt is truncated"):
        sweep.parse_sweep(folder, NFET, SMALL)


def test_missing_output_file_is_refused(real_sweep, tmp_path):
    shutil.copytree(real_sweep, tmp_path / "run")
    (tmp_path / "run" / "dc_4_8.txt").unlink()
    with pytest.raises(TanselError, match="wrote no dc_4_8.txt"):
        sweep.parse_sweep(tmp_path / "run", NFET, SMALL)


def test_build_command_writes_a_table_with_its_provenance(tmp_path, capsys):
    out = tmp_path / "lut"
    status = cli.main(["lut", "build", "--device", NFET, "--corners", "tt", "--lengths", "1",
                       "--vgs-step", "0.3", "--out", str(out)])
    assert status == 0
    assert "tt.npz" in capsys.readouterr().out
    with np.load(out / NFET / "tt.npz") as table:
        assert str(table["device"]) == NFET
        assert str(table["corner"]) == "tt"
        assert str(table["model_library"]).endswith("combined/sky130.lib.spice")
        assert str(table["ngspice"]).startswith("45")
        assert str(table["generator"]).startswith("tansel lut build")
    assert not (out / "work").exists()


def test_build_command_reports_a_bad_device(capsys, tmp_path):
    assert cli.main(["lut", "build", "--device", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown device 'nokit'" in capsys.readouterr().err
