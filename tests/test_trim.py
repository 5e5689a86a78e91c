"""Tests of the tester's trim procedure"""

import numpy as np
import pytest

from maitrim import trim
from maitrim.measure import MeasureError

GAINS = np.array([trim.nominal_gain(code) for code in range(trim.CODES)])


def table(error, bend=0.0):
    """Full scale at each trim code for an untrimmed error, with an optional bow in the law."""
    codes = np.arange(trim.CODES)
    return trim.FULL_SCALE_A * (1 + error) * GAINS * (1 + bend * (codes - 16) ** 2 / 256)


def best_code(values):
    return int(np.argmin(np.abs(values - trim.FULL_SCALE_A)))


@pytest.mark.parametrize("error", [-0.14, -0.05, -0.004, 0.0, 0.006, 0.05, 0.16])
def test_procedure_finds_the_best_code_in_few_readings(error):
    values = table(error)
    code, readings = trim.choose_code(lambda k: values[k])
    print(f"error {error:+.3f}: code {code} after {len(readings)} readings")
    assert code == best_code(values)
    assert len(readings) <= 4


@pytest.mark.parametrize("bend", [-0.02, 0.02])
def test_procedure_walks_to_the_best_code_when_the_law_bends(bend):
    values = table(0.1, bend)
    code, readings = trim.choose_code(lambda k: values[k])
    assert code == best_code(values)
    assert len(readings) < trim.CODES


def test_procedure_reads_the_mid_code_first():
    order = []
    values = table(0.03)
    trim.choose_code(lambda k: order.append(k) or values[k])
    assert order[0] == trim.MIDDLE


def test_procedure_stops_at_the_end_of_the_range():
    values = table(-0.3)
    code, _ = trim.choose_code(lambda k: values[k])
    assert code == trim.CODES - 1


def test_procedure_refuses_a_bad_reading():
    with pytest.raises(MeasureError, match="reading"):
        trim.choose_code(lambda k: float("nan"))
    with pytest.raises(MeasureError, match="reading"):
        trim.choose_code(lambda k: -1e-3)


def test_load_from_two_pin_voltages():
    assert trim.load_ohm(3.3, 3.3 - 0.25) == pytest.approx(250.0)
    with pytest.raises(MeasureError, match="load"):
        trim.load_ohm(3.3, 3.3 - 0.0025)
    with pytest.raises(MeasureError, match="load"):
        trim.load_ohm(3.3 - 0.25, 3.3)
