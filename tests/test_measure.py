"""Waveform readers"""

import numpy as np
import pytest

from maitrim import measure
from maitrim.measure import MeasureError


def write_record(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


# Reading records

def test_read_columns_returns_named_vectors(tmp_path):
    path = write_record(tmp_path / "w.txt", {"time": [0, 1e-9, 2e-9], "v(outp)": [3.3, 3.2, 3.1]})
    data = measure.read_columns(path, ["v(outp)"])
    assert np.allclose(data["v(outp)"], [3.3, 3.2, 3.1])


def test_read_columns_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        measure.read_columns(tmp_path / "none.txt", ["v(outp)"])


def test_read_columns_fails_on_garbled_line(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(outp)\n0 3.3\n1e-9 three\n2e-9 3.1\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_columns(path, ["v(outp)"])


def test_read_columns_fails_on_missing_column(tmp_path):
    path = write_record(tmp_path / "w.txt", {"time": [0, 1e-9], "v(outp)": [3.3, 3.2]})
    with pytest.raises(MeasureError, match="no column i"):
        measure.read_columns(path, ["i(vsensep)"])


def test_read_columns_fails_on_short_row(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(outp)\n0 3.3\n1e-9\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.read_columns(path, ["v(outp)"])


# Static errors

def test_error_lsb_finds_largest_distance_either_sign():
    ideal = np.array([0.0, 100e-6, 200e-6])
    assert measure.error_lsb(ideal + [0, 1.5e-6, -0.5e-6], ideal) == pytest.approx(1.5)
    assert measure.error_lsb(ideal + [0, 0.5e-6, -1.5e-6], ideal) == pytest.approx(1.5)


def test_error_lsb_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        measure.error_lsb([1e-6, 2e-6], [1e-6])


def test_fit_error_uses_the_record_own_lsb():
    codes = np.arange(0, 1024, 64)
    straight = 2e-6 * codes + 5e-6
    bent = straight.copy()
    bent[5] += 2e-6

    # A gain of 2 with no bend is a straight line
    assert measure.fit_error_lsb(codes, straight) == pytest.approx(0.0, abs=1e-9)

    # One LSB of the doubled line is 2 uA, so a 2 uA bump is under one LSB after the fit
    error = measure.fit_error_lsb(codes, bent)
    assert 0.8 < error < 1.0


def test_fit_error_works_on_falling_output():
    codes = np.arange(0, 1024, 64)
    outn = (1055 - codes) * 1e-6
    outn[3] += 0.5e-6
    assert 0.4 < measure.fit_error_lsb(codes, outn) < 0.5


# Settling

def exponential_step(start, stop, tau, edge, end=20e-9, points=4001):
    time = np.linspace(0, end, points)
    value = np.where(time < edge, start, stop + (start - stop) * np.exp(-(time - edge) / tau))
    return time, value


@pytest.mark.parametrize("start, stop", [(0.0, 1023e-6), (1023e-6, 0.0)])
def test_settle_time_of_known_exponential(start, stop):
    tau, edge, band = 0.5e-9, 2e-9, 1.023e-6
    time, value = exponential_step(start, stop, tau, edge)
    expected = tau * np.log(1023e-6 / band)
    assert measure.settle_time(time, value, edge, 19e-9, band) == pytest.approx(expected, abs=0.02e-9)


def test_settle_time_is_zero_inside_the_band():
    time, value = exponential_step(511e-6, 511.5e-6, 0.5e-9, 2e-9)
    assert measure.settle_time(time, value, 2e-9, 19e-9, 1.023e-6) == 0.0


def test_settle_time_counts_from_the_given_edge():
    time, value = exponential_step(0.0, 1023e-6, 0.5e-9, 6e-9)
    late = measure.settle_time(time, value, 6e-9, 19e-9, 1.023e-6)
    early = measure.settle_time(time, value, 2e-9, 19e-9, 1.023e-6)
    assert early - late == pytest.approx(4e-9, abs=0.01e-9)


def test_settle_time_refuses_window_outside_record():
    time, value = exponential_step(0.0, 1e-3, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, 2e-9, 30e-9, 1e-6)


# Trim range

def linear_table(step):
    return [1 + step * (k - 16) for k in range(32)]


def test_correctable_range_of_fine_linear_table():
    low, high = measure.correctable_range(linear_table(0.012))
    # The ends come from the extreme codes: 0.99 / g(31) and 1.01 / g(0)
    assert low == pytest.approx(0.99 / (1 + 0.012 * 15) - 1, rel=1e-9)
    assert high == pytest.approx(1.01 / (1 - 0.012 * 16) - 1, rel=1e-9)


def test_correctable_range_breaks_at_a_coarse_step():
    # A 1.8% step at the low end leaves a gap near +13%, so the range ends there
    gains = linear_table(0.018)
    low, high = measure.correctable_range(gains)
    assert 0.12 < high < 0.14
    assert low < -0.15


def test_correctable_range_fails_without_middle_code():
    with pytest.raises(MeasureError):
        measure.correctable_range([1.0, 1.01])
