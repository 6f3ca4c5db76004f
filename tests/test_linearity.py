import pytest

from tansel.errors import TanselError
from tansel.linearity import endpoint_fit, read_taps

BASE_V = 1.5
LSB_V = 1e-3


def ideal():
    return [BASE_V + code * LSB_V for code in range(64)]


def test_ideal_string_has_no_error():
    fit = endpoint_fit(ideal())
    assert fit.lsb == pytest.approx(LSB_V)
    assert fit.span == pytest.approx(63 * LSB_V)
    assert fit.worst_dnl == pytest.approx(0, abs=1e-9) and fit.worst_inl == pytest.approx(0, abs=1e-9)


def test_one_tap_moved_by_a_quarter_lsb():
    # code 20 up by 0.25 LSB with the ends in place: the step into it grows by 0.25 LSB and the
    # step out of it shrinks by 0.25, so DNL(19) = +0.25, DNL(20) = -0.25, and INL(20) = +0.25
    taps = ideal()
    taps[20] += 0.25 * LSB_V
    fit = endpoint_fit(taps)
    assert fit.dnl[19] == pytest.approx(0.25) and fit.dnl[20] == pytest.approx(-0.25)
    assert fit.inl[20] == pytest.approx(0.25)
    assert fit.worst_dnl == pytest.approx(0.25) and fit.worst_inl == pytest.approx(0.25)


def test_swapped_pair_gives_a_negative_step():
    # codes 30 and 31 swapped: the steps 29 to 30, 30 to 31 and 31 to 32 are 2, -1 and 2 LSB, so
    # the DNL there is +1, -2 and +1, and the INL of codes 30 and 31 is +1 and -1
    taps = ideal()
    taps[30], taps[31] = taps[31], taps[30]
    fit = endpoint_fit(taps)
    assert fit.dnl[29:32] == pytest.approx((1, -2, 1))
    assert fit.inl[30:32] == pytest.approx((1, -1))
    assert fit.worst_dnl == pytest.approx(2) and fit.worst_inl == pytest.approx(1)


def test_top_end_moved_by_most_of_an_lsb():
    # code 63 up by 0.63 LSB: the fitted LSB becomes 63.63/63 = 1.01 mV, every step below the top
    # reads 1/1.01 - 1 = -0.0099 LSB, the top step 1.63/1.01 - 1 = +0.6139, and the INL falls to
    # 62/1.01 - 62 = -0.6139 at code 62 and comes back to 0 at code 63
    taps = ideal()
    taps[63] += 0.63 * LSB_V
    fit = endpoint_fit(taps)
    assert fit.lsb == pytest.approx(1.01e-3)
    assert fit.dnl[0] == pytest.approx(1 / 1.01 - 1)
    assert fit.dnl[62] == pytest.approx(1.63 / 1.01 - 1)
    assert fit.inl[62] == pytest.approx(62 / 1.01 - 62) and fit.inl[63] == pytest.approx(0, abs=1e-9)
    assert fit.worst_dnl == pytest.approx(0.6139, abs=1e-4) and fit.worst_inl == pytest.approx(0.6139, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_picks_the_larger_magnitude_in_both_orders(first, second):
    taps = ideal()
    taps[10] -= first * LSB_V
    taps[40] -= second * LSB_V
    fit = endpoint_fit(taps)
    assert fit.worst_dnl == pytest.approx(0.3) and fit.worst_inl == pytest.approx(0.3)


@pytest.mark.parametrize("taps, message", [
    ([1.0], "at least 2"),
    ([1.0, float("nan"), 1.2], "not a finite number"),
    ([1.0, 1.1, 1.0], "LSB is zero"),
])
def test_unusable_taps_fail(taps, message):
    with pytest.raises(TanselError, match=message):
        endpoint_fit(taps)


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_sweep_file_gives_each_output(tmp_path):
    rows = [(code, 1.5 + code * 1e-3, code, 1.6 + code * 1e-3) for code in range(64)]
    outputs = read_taps(write_sweep(tmp_path / "taps.txt", rows), 64)
    assert len(outputs) == 2
    assert outputs[0][63] == pytest.approx(1.563) and outputs[1][0] == pytest.approx(1.6)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:63], "holds 63 codes, 64 are expected"),
    (lambda rows: rows[:10] + [(10, 1.51)] + rows[11:], "pairs of code and voltage"),
    (lambda rows: [(code + 0.5, a, code + 0.5, b) for code, a, _, b in rows], "does not run through the codes"),
    (lambda rows: rows[:5] + [(5, 1.505, 6, 1.605)] + rows[6:], "code columns disagree"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    rows = [(code, 1.5 + code * 1e-3, code, 1.6 + code * 1e-3) for code in range(64)]
    with pytest.raises(TanselError, match=message):
        read_taps(write_sweep(tmp_path / "taps.txt", change(rows)), 64)


def test_unreadable_or_missing_sweep_fails(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("0 1.5 0 1.6\n1 1.501x 1 1.601\n")
    with pytest.raises(TanselError, match="unreadable line"):
        read_taps(path, 2)
    with pytest.raises(TanselError, match="no tap file"):
        read_taps(tmp_path / "none.txt", 64)


@pytest.mark.parametrize("column", [0, 2], ids=["first", "second"])
@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_code_columns_agree_within_a_millionth(tmp_path, column, factor, passes):
    # one code column of code 5 off the other by 0.9 or 1.1 times 1e-6, in either column
    rows = [[code, 1.5 + code * 1e-3, code, 1.6 + code * 1e-3] for code in range(64)]
    rows[5][column] += factor * 1e-6
    path = write_sweep(tmp_path / "taps.txt", rows)
    if passes:
        assert read_taps(path, 64)[1][5] == pytest.approx(1.605)
    else:
        with pytest.raises(TanselError, match="code columns disagree"):
            read_taps(path, 64)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_sweep_codes_within_a_thousandth(tmp_path, sign, factor, passes):
    # both code columns of code 30 off the code by 0.9 or 1.1 times 1e-3, up or down
    rows = [[code, 1.5 + code * 1e-3, code, 1.6 + code * 1e-3] for code in range(64)]
    rows[30][0] = rows[30][2] = 30 + sign * factor * 1e-3
    path = write_sweep(tmp_path / "taps.txt", rows)
    if passes:
        assert read_taps(path, 64)[0][30] == pytest.approx(1.53)
    else:
        with pytest.raises(TanselError, match="does not run through the codes"):
            read_taps(path, 64)
