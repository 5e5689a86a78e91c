"""Full-scale trim as the production tester runs it"""

import numpy as np

from maitrim.measure import MeasureError
from maitrim.product import MAITRIM

FULL_SCALE_A = MAITRIM.full_scale_a
TEST_CURRENT_A = 1e-3
MIDDLE = 16
CODES = 32


def nominal_gain(code):
    """Full scale at a trim code over full scale at the mid code, as designed."""
    return 96 / (112 - code)


def load_ohm(idle_v, loaded_v, test_current=TEST_CURRENT_A):
    """OUTP load from the pin voltage without and with the test current, every cell on OUTN."""
    load = (idle_v - loaded_v) / test_current
    if not np.isfinite(load) or not 100 < load < 1000:
        raise MeasureError(f"measured load of {load:.1f} ohm is no rppd load")
    return float(load)


def choose_code(read, target=FULL_SCALE_A):
    """Trim code from a few full-scale readings, and the readings taken.

    read(code) gives the full-scale current that the tester infers at a trim code.
    The tester reads the mid code, goes to the code that the nominal law predicts,
    and then steps one code at a time while the reading comes nearer the target.
    """
    readings = {}

    def take(code):
        if code not in readings:
            value = float(read(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"full-scale reading of {value} A at trim code {code}")
            readings[code] = value
        return readings[code]

    # Predict from the mid code
    middle = take(MIDDLE)
    code = min(range(CODES), key=lambda k: abs(middle * nominal_gain(k) / nominal_gain(MIDDLE) - target))

    # Step while the reading improves
    while True:
        value = take(code)
        neighbour = code + (1 if value < target else -1)
        if not 0 <= neighbour < CODES or abs(take(neighbour) - target) >= abs(value - target):
            return code, readings
        code = neighbour
