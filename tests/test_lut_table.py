import shutil

import numpy as np
import pytest

from conftest import CASES
from tansel import cli
from tansel.lut import table as lut

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def library():
    return lut.Library(CASES / "lut")


@pytest.fixture
def nfet(library):
    return library.table(NFET, "tt")


def copy_without(tmp_path, keys):
    source = np.load(CASES / "lut" / NFET / "tt.npz")
    arrays = {key: source[key] for key in source.files if key not in keys}
    folder = tmp_path / NFET
    folder.mkdir()
    np.savez(folder / "tt.npz", **arrays)
    return lut.Library(tmp_path)


def test_gm_id_lookup_lands_on_the_asked_ratio(nfet):
    for target in (6.0, 10.0, 15.0):
        point = nfet.at_gm_id(8, target, vds=1.65)
        check = nfet.at_vgs(8, point["vgs"], vds=1.65)
        assert point["gm_id"] == pytest.approx(target, rel=1e-9)
        assert check["gm"] / check["id"] == pytest.approx(target, rel=1e-9)


def test_higher_gm_id_gives_lower_vgs_and_current(nfet):
    weak = nfet.at_gm_id(1, 15, vds=1.65)
    strong = nfet.at_gm_id(1, 6, vds=1.65)
    assert weak["vgs"] < strong["vgs"]
    assert weak["id"] < strong["id"]


def test_body_bias_raises_threshold_of_both_devices(library):
    for device in (NFET, PFET):
        table = library.table(device, "tt")
        assert table.at_vgs(1, 1.2, 1.65, vsb=1.0)["vth"] > table.at_vgs(1, 1.2, 1.65, vsb=0)["vth"] + 0.1


def test_between_grid_points_of_vds_lies_between_them(nfet):
    low = nfet.at_vgs(8, 1.2, vds=1.0)["id"]
    high = nfet.at_vgs(8, 1.2, vds=1.65)["id"]
    middle = nfet.at_vgs(8, 1.2, vds=1.3)["id"]
    assert low < middle < high


def test_scale_multiplies_per_width_quantities(nfet):
    point = nfet.at_gm_id(8, 10, vds=1.65)
    sized = lut.scale(point, 40, fingers=4)
    assert sized["id"] == pytest.approx(40 * point["id"])
    assert sized["cgg"] == pytest.approx(40 * point["cgg"])
    assert sized["vgs"] == point["vgs"]


def test_off_grid_length_is_refused(nfet):
    with pytest.raises(lut.OffGridLength, match="L = 1.5 um"):
        nfet.at_gm_id(1.5, 10, vds=1.65)
    with pytest.raises(lut.OffGridLength):
        nfet.at_vgs(7.99, 1.0, vds=1.65)


def test_missing_device_or_corner_is_refused(library):
    with pytest.raises(lut.NoTable, match="nokit"):
        library.table("nokit", "tt")
    with pytest.raises(lut.NoTable, match="ss_hot"):
        library.table(NFET, "ss_hot")


def test_gm_id_out_of_range_is_refused_on_both_sides(nfet):
    curves = nfet.curves(1, 1.65, 0)
    ratio = curves["gm"] / curves["id"]
    highest, lowest = ratio.max(), ratio[-1]
    nfet.at_gm_id(1, highest * 0.999, vds=1.65)
    nfet.at_gm_id(1, lowest * 1.001, vds=1.65)
    with pytest.raises(lut.GmIdOutOfRange):
        nfet.at_gm_id(1, highest * 1.001, vds=1.65)
    with pytest.raises(lut.GmIdOutOfRange):
        nfet.at_gm_id(1, lowest * 0.999, vds=1.65)


def test_bias_outside_the_axes_is_refused(nfet):
    with pytest.raises(lut.BiasOutOfRange, match="VDS"):
        nfet.at_vgs(1, 1.0, vds=3.4)
    with pytest.raises(lut.BiasOutOfRange, match="VSB"):
        nfet.at_vgs(1, 1.0, vds=1.65, vsb=-0.1)


def test_finger_just_under_four_um_is_refused(nfet):
    point = nfet.at_gm_id(1, 10, vds=1.65)
    lut.scale(point, 8.0, fingers=2)
    with pytest.raises(lut.NarrowFinger, match="3.99 um"):
        lut.scale(point, 7.98, fingers=2)
    with pytest.raises(lut.NarrowFinger):
        lut.scale(point, 2.0)


def test_switch_is_read_by_gds_at_zero_vds(nfet):
    on = nfet.switch_gds(1, 3.3)
    off = nfet.switch_gds(1, 0.2)
    assert on > 1e4 * off
    assert on == pytest.approx(nfet.arrays["gds"][0, 0, 0, -1])
    with pytest.raises(lut.SwitchByGmId, match="gds"):
        nfet.at_gm_id(1, 10, vds=0)
    with pytest.raises(lut.SwitchByGmId):
        nfet.at_gm_id(1, 10, vds=0.049)


def test_switch_gds_falls_with_body_bias(nfet):
    assert nfet.switch_gds(1, 3.0, vsb=1.5) < nfet.switch_gds(1, 3.0, vsb=0)


def test_noise_lookup_reads_the_asked_frequency(nfet):
    low = nfet.noise(8, 1e3, vgs=1.2)
    high = nfet.noise(8, 1e5, vgs=1.2)
    assert low > high > 0
    assert low == pytest.approx(nfet.arrays["noise"][1, 3, 0])
    assert nfet.noise(8, 1e5, gm_id=10) > 0
    with pytest.raises(lut.OffGridFrequency):
        nfet.noise(8, 2e5, vgs=1.2)


def test_table_without_noise_is_refused_for_noise(tmp_path):
    table = copy_without(tmp_path, ("noise",)).table(NFET, "tt")
    assert table.at_gm_id(8, 10, vds=1.65)["gm"] > 0
    with pytest.raises(lut.NoNoise):
        table.noise(8, 1e5, vgs=1.2)


def test_table_missing_a_quantity_is_refused(tmp_path):
    with pytest.raises(lut.GarbledTable, match="gds"):
        copy_without(tmp_path, ("gds",)).table(NFET, "tt")


def test_truncated_table_is_refused(tmp_path):
    folder = tmp_path / NFET
    folder.mkdir()
    data = (CASES / "lut" / NFET / "tt.npz").read_bytes()
    (folder / "tt.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(lut.GarbledTable):
        lut.Library(tmp_path).table(NFET, "tt")


def test_table_under_the_wrong_name_is_refused(tmp_path):
    shutil.copytree(CASES / "lut" / NFET, tmp_path / PFET)
    with pytest.raises(lut.GarbledTable, match="holds nfet"):
        lut.Library(tmp_path).table(PFET, "tt")


def test_non_finite_value_is_refused(tmp_path):
    source = np.load(CASES / "lut" / NFET / "tt.npz")
    arrays = {key: source[key] for key in source.files}
    arrays["gm"] = arrays["gm"].copy()
    arrays["gm"][0, 0, 0, 0] = np.nan
    (tmp_path / NFET).mkdir()
    np.savez(tmp_path / NFET / "tt.npz", **arrays)
    with pytest.raises(lut.GarbledTable, match="gm"):
        lut.Library(tmp_path).table(NFET, "tt")


def test_lookup_command_prints_a_sized_point(capsys):
    status = cli.main(["lut", "lookup", "--device", PFET, "--length", "1", "--gm-id", "15",
                       "--width", "100", "--fingers", "10", "--folder", str(CASES / "lut")])
    assert status == 0
    printed = dict(line.split() for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm_id"]) == pytest.approx(15, rel=1e-6)
    assert float(printed["gm"]) == pytest.approx(15 * float(printed["id"]), rel=1e-3)


def test_lookup_command_reports_an_off_grid_length(capsys):
    status = cli.main(["lut", "lookup", "--device", PFET, "--length", "2", "--gm-id", "15",
                       "--folder", str(CASES / "lut")])
    assert status == 2
    assert "not on the table's grid" in capsys.readouterr().err
