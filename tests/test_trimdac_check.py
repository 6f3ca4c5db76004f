import math
import subprocess

import pytest

from tansel.size import trimdac_check
from tansel.size.trimdac_check import AGREEMENT_LSB, START_S, CheckError

BASE_V = 1.5
LSB_V = 4.7e-3
CODES = 64


def ramp(base=BASE_V):
    return [base + code * LSB_V for code in range(CODES)]


def linearity_run(folder, positive, negative, log="string_current = 9.5e-07\n"):
    lines = [f" {code:.8e}  {p:.9e}  {code:.8e}  {n:.9e} " for code, (p, n) in enumerate(zip(positive, negative))]
    (folder / "taps.txt").write_text("\n".join(lines) + "\n")
    return subprocess.CompletedProcess([], 0, log, "")


def read(folder, result):
    return trimdac_check.read_linearity("nominal", folder, result, CODES)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_outputs_agree_within_the_limit(tmp_path, sign, factor, passes):
    # vtunen off vtunep at code 20 by 0.009 or 0.011 LSB, either way
    negative = ramp()
    negative[20] += sign * factor * AGREEMENT_LSB * LSB_V
    result = linearity_run(tmp_path, ramp(), negative)
    if passes:
        outputs, fits, _ = read(tmp_path, result)
        assert fits[0].lsb == pytest.approx(LSB_V)
    else:
        with pytest.raises(CheckError, match="false operating point at code 20"):
            read(tmp_path, result)


@pytest.mark.parametrize("dnl, passes", [(-0.99, True), (-1.01, False)])
def test_monotonic_guard(tmp_path, dnl, passes):
    # tap 31 lowered by -dnl LSB with the ends in place gives DNL(30) = dnl on both outputs
    taps = ramp()
    taps[31] += dnl * LSB_V
    result = linearity_run(tmp_path, taps, taps)
    if passes:
        _, fits, _ = read(tmp_path, result)
        assert min(fits[0].dnl) == pytest.approx(dnl) and min(fits[1].dnl) == pytest.approx(dnl)
    else:
        with pytest.raises(CheckError, match="not monotonic"):
            read(tmp_path, result)


def test_missing_or_garbled_taps_fail(tmp_path):
    result = subprocess.CompletedProcess([], 0, "string_current = 9.5e-07\n", "")
    with pytest.raises(CheckError, match="wrote no readable taps"):
        read(tmp_path, result)
    (tmp_path / "taps.txt").write_text("0 1.5 0 1.5x\n" * CODES)
    with pytest.raises(CheckError, match="wrote no readable taps"):
        read(tmp_path, result)


def test_one_string_current_is_read(tmp_path):
    _, _, current = read(tmp_path, linearity_run(tmp_path, ramp(), ramp()))
    assert trimdac_check.read_string_current(current) == pytest.approx(9.5e-7)


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 values of string_current"),
    ("string_current = 9.5e-07\nstring_current = 9.6e-07\n", "printed 2 values of string_current"),
    ("string_current = 9.5e-07x\n", "string_current = 9.5e-07x, which is not a number"),
    ("string_current = 0\n", "string_current = 0, not a current into the string"),
    ("string_current = -9.5e-07\n", "string_current = -9.5e-07, not a current into the string"),
    ("string_current = nan\n", "string_current = nan, not a current into the string"),
])
def test_string_current_lines_other_than_one_number_fail(tmp_path, log, message):
    _, _, current = read(tmp_path, linearity_run(tmp_path, ramp(), ramp(), log))
    with pytest.raises(CheckError, match=message):
        trimdac_check.read_string_current(current)


@pytest.mark.parametrize("errors, passes", [
    ((0.0, 0.0), True),
    ((0.09, 0.02), True), ((0.02, 0.09), True), ((-0.09, 0.02), True),
    ((0.11, 0.02), False), ((0.02, 0.11), False), ((0.02, -0.11), False),
])
def test_settling_start_within_a_tenth_of_an_lsb(errors, passes):
    # the limit is AGREEMENT_LSB LSB times 10, a tenth of an LSB, on the worse of the two outputs
    nominal = [ramp(), ramp(1.6)]
    outputs = [[output[0] + error * LSB_V, output[-1]] for output, error in zip(nominal, errors)]
    if passes:
        trimdac_check.check_start(outputs, nominal, LSB_V)
    else:
        with pytest.raises(CheckError, match="started .* away from code 0"):
            trimdac_check.check_start(outputs, nominal, LSB_V)


def write_waveform(path, waves, step=1e-9, stop=15e-6):
    # waves: (tau, initial, final) of each output, an exponential from the start of the step
    lines = []
    for index in range(round(stop / step) + 1):
        time = index * step
        values = [initial if time < START_S else final + (initial - final) * math.exp(-(time - START_S) / tau)
                  for tau, initial, final in waves]
        lines.append(f"{time:.9e} {values[0]:.9e} {time:.9e} {values[1]:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


FAST = (1e-6, 1.5, 1.5 + 63 * LSB_V)
SLOW = (2e-6, 1.9 + 63 * LSB_V, 1.9)


@pytest.mark.parametrize("waves", [(FAST, SLOW), (SLOW, FAST)], ids=["fast-first", "slow-first"])
def test_settling_time_is_the_later_output(tmp_path, waves):
    # each settles to half an LSB after tau ln(step / (LSB / 2)) from the start; the slower one sets the time
    times, outputs = trimdac_check.read_waveform(write_waveform(tmp_path / "settling.txt", waves))
    found = trimdac_check.settling_time(times, outputs, [final for _, _, final in waves], LSB_V)
    assert found == pytest.approx(2e-6 * math.log(63 * LSB_V / (LSB_V / 2)), rel=1e-6)


@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_settling_run_must_end_within_half_an_lsb(factor, passes):
    times = [0.0, START_S, 2 * START_S]
    outputs = [[1.5, 1.8, 1.8], [1.5, 1.8, 1.8 + factor * LSB_V / 2]]
    if passes:
        assert trimdac_check.settling_time(times, outputs, [1.8, 1.8], LSB_V) == pytest.approx(0.0)
    else:
        with pytest.raises(CheckError, match="still .* from its final value"):
            trimdac_check.settling_time(times, outputs, [1.8, 1.8], LSB_V)


def test_time_columns_that_disagree_fail(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("0 1.5 0 1.5\n\n1e-9 1.5 1e-9 1.5\n2e-9 1.5 2.001e-9 1.5\n3e-9 1.5 3e-9 1.5\n")
    with pytest.raises(CheckError, match=r"settling.txt:4: the two time columns disagree"):
        trimdac_check.read_waveform(path)
    path.write_text("0 1.5 0 1.5\n1e-9 1.5 1e-9 1.5\n")
    assert trimdac_check.read_waveform(path) == ([0.0, 1e-9], [[1.5, 1.5], [1.5, 1.5]])
