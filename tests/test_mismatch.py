import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies"))

from mismatch_scaling import FORMS, sample_deck  # noqa: E402
from tansel.size.check import parse_figure  # noqa: E402
from tansel.spice import run_deck  # noqa: E402

SEEDS = range(1, 31)
SPREAD_RATIO = 1.2
MEAN_DIFFERENCE_V = 1e-3
PROCESSES = 3


def forms_agree(first, second):
    # each form is (mean, spread) of VGS in volts
    figures = [*first, *second]
    if len(figures) != 4 or any(figure is None or not math.isfinite(figure) for figure in figures):
        return False
    (first_mean, first_spread), (second_mean, second_spread) = first, second
    if min(first_spread, second_spread) <= 0:
        return False
    return (max(first_spread, second_spread) <= SPREAD_RATIO * min(first_spread, second_spread)
            and abs(first_mean - second_mean) <= MEAN_DIFFERENCE_V)


def gate_voltage(folder, deck, seed):
    result = run_deck(folder / f"{deck.removesuffix('.sp')}_{seed}", "run.sp", sample_deck(deck, seed))
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_figure(result.stdout, "vgs")


@pytest.mark.parametrize("first, second, agreed", [
    ((0.8224, 0.60e-3), (0.8229, 0.71e-3), True),
    ((0.8229, 0.71e-3), (0.8224, 0.60e-3), True),
    ((0.8224, 0.60e-3), (0.8224, 0.7206e-3), False),
    ((0.8224, 0.7206e-3), (0.8224, 0.60e-3), False),
    ((0.8224, 0.60e-3), (0.8235, 0.60e-3), False),
    ((0.8224, None), (0.8224, 0.60e-3), False),
    ((0.8224, 0.60e-3), (0.8224, math.nan), False),
    ((math.nan, 0.60e-3), (0.8224, 0.60e-3), False),
    ((0.8224,), (0.8224, 0.60e-3), False),
])
def test_forms_agree(first, second, agreed):
    assert forms_agree(first, second) is agreed


def test_multi_finger_device_draws_the_mismatch_of_its_fingers(tmp_path):
    runs = [(name, seed) for name in FORMS for seed in SEEDS]
    with ThreadPoolExecutor(PROCESSES) as pool:
        voltages = list(pool.map(lambda run: gate_voltage(tmp_path, FORMS[run[0]], run[1]), runs))

    figures = {}
    for name in FORMS:
        values = [voltage for (form, _), voltage in zip(runs, voltages) if form == name]
        figures[name] = (statistics.fmean(values), statistics.stdev(values))
        print(f"{name}: VGS mean {figures[name][0] * 1e3:.2f} mV, spread {figures[name][1] * 1e3:.3f} mV "
              f"over {len(values)} seeds")

    # m alone is printed for doc/preamp.rst and held to nothing
    assert forms_agree(figures["m=16 mult=16"], figures["sixteen instances"]), figures
