import pytest

from conftest import CASES
from spice import gate_capacitance, operating_points
from tansel.lut.table import Library

BOLTZMANN = 1.380649e-23
GAMMA_NFET = 1.5
FLICKER_SLOPE_NFET = 0.89  # ef of every nhv_model bin in the kit
STEP = 0.01

SHORT = CASES / "lut"


def finite_difference_gm_id(folder, device, length, vgs, vds, vsb):
    biases = [(vgs - STEP / 2, vds, vsb), (vgs + STEP / 2, vds, vsb)]
    low, high = (point["id"] for point in operating_points(folder, device, "tt", 27, length, biases))
    return 2 * (high - low) / (STEP * (high + low))


@pytest.mark.parametrize("device, length, vgs, vds, vsb, tables", [
    ("nfet_g5v0d10v5", 1, 1.0, 1.65, 0, "short"),
    ("pfet_g5v0d10v5", 1, 1.0, 1.65, 0, "short"),
    ("nfet_g5v0d10v5", 8, 0.925, 1.0, 0.5, "full"),
    ("pfet_g5v0d10v5", 1, 1.025, 1.65, 0, "full"),
])
def test_gm_id_against_finite_difference(request, tmp_path, device, length, vgs, vds, vsb, tables):
    folder = SHORT if tables == "short" else request.getfixturevalue("full_tables")
    point = Library(folder).table(device, "tt").at_vgs(length, vgs, vds, vsb)
    expected = finite_difference_gm_id(tmp_path, device, length, vgs, vds, vsb)
    assert point["gm_id"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("device, length, vgs, vds, tables", [
    ("nfet_g5v0d10v5", 8, 1.4, 1.65, "short"),
    ("pfet_g5v0d10v5", 1, 1.5, 1.0, "short"),
    ("nfet_g5v0d10v5", 0.5, 2.0, 0.3, "full"),
    ("pfet_g5v0d10v5", 4, 1.3, 2.5, "full"),
])
def test_body_biased_point_against_operating_point(request, tmp_path, device, length, vgs, vds, tables):
    folder = SHORT if tables == "short" else request.getfixturevalue("full_tables")
    point = Library(folder).table(device, "tt").at_vgs(length, vgs, vds, vsb=1.0)
    expected, = operating_points(tmp_path, device, "tt", 27, length, [(vgs, vds, 1.0)])
    for name in ("id", "gm", "gds"):
        assert point[name] == pytest.approx(expected[name], rel=0.01), name


@pytest.mark.parametrize("device, length, vgs, tables", [
    ("nfet_g5v0d10v5", 1, 1.2, "short"),
    ("pfet_g5v0d10v5", 8, 1.2, "full"),
])
def test_gate_capacitance_against_gate_current(request, tmp_path, device, length, vgs, tables):
    folder = SHORT if tables == "short" else request.getfixturevalue("full_tables")
    point = Library(folder).table(device, "tt").at_vgs(length, vgs, 1.65)
    assert point["cgg"] == pytest.approx(gate_capacitance(tmp_path, device, "tt", 27, length, vgs, 1.65), rel=0.02)


@pytest.mark.parametrize("length, vgs, tables", [(8, 1.2, "short"), (8, 1.0, "full")])
def test_noise_against_thermal_and_flicker_terms(request, length, vgs, tables):
    folder = SHORT if tables == "short" else request.getfixturevalue("full_tables")
    table = Library(folder).table("nfet_g5v0d10v5", "tt")
    gm = table.at_vgs(length, vgs, 1.65)["gm"]
    thermal = 4 * BOLTZMANN * 300.15 * GAMMA_NFET * gm
    flicker_1k = table.noise(length, 1e3, vgs=vgs) - thermal
    expected = thermal + flicker_1k * (1e3 / 1e5) ** FLICKER_SLOPE_NFET
    assert table.noise(length, 1e5, vgs=vgs) == pytest.approx(expected, rel=0.25)
