"""Readers of the static block decks' records"""

import math
import re
from pathlib import Path

import numpy as np

from maitrim.measure import MeasureError, read_print_table
from maitrim.model import PRODUCT, Cells, ModelError, OutputCurve

RECORD_NAMES = ("outp", "outn", "bias")

# Points of the output curve deck's sweeps, 5 mV apart
CURVE_POINTS = {"units": 101, "binary": 91}
ALL_OFF = "-1"


def read_labelled_record(path, names):
    """Read a record of points, each opened by 'record LABEL' and holding 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such record")
    points, label = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue

        # Open a point at its label
        if words[0] == "record":
            if len(words) != 2 or words[1] in points:
                raise ModelError(f"{path}:{number}: bad or repeated label '{line.strip()}'")
            label = words[1]
            points[label] = {}
            continue

        # Take one value of the open point
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line.strip())
        if label is None or match is None or match.group(1) not in names:
            raise ModelError(f"{path}:{number}: unreadable line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number '{match.group(2)}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match.group(1)} is {value}")
        points[label][match.group(1)] = value
    return points


def read_record(path):
    """Read the mismatch deck's record: each operating point by its label, as outp, outn and bias."""
    points = read_labelled_record(path, RECORD_NAMES)

    # Check that every point is whole
    if not points:
        raise ModelError(f"{path}: empty record")
    for label, values in points.items():
        missing = [name for name in RECORD_NAMES if name not in values]
        if missing:
            raise ModelError(f"{path}: point {label} lacks {', '.join(missing)}")
    return points


def cells_from_record(points):
    """Each cell's OUTP current less the reading with every cell on OUTN."""
    labels = [ALL_OFF] + [str(index) for index in range(PRODUCT.cells)]
    missing = [label for label in labels if label not in points]
    if missing:
        raise ModelError(f"the record lacks point {', '.join(missing)}")
    off = points[ALL_OFF]["outp"]
    currents = np.array([points[str(index)]["outp"] - off for index in range(PRODUCT.cells)])
    return Cells(currents[:PRODUCT.units], currents[PRODUCT.units:])


def current_balance(points):
    """Largest departure of OUTP plus OUTN from the all-off total over the cell points, as a fraction.

    Every cell current reaches one output or the other, so a point whose sum strays was not solved.
    """
    total = points[ALL_OFF]["outn"] + points[ALL_OFF]["outp"]
    if not total > 0:
        raise ModelError(f"the all-off point carries {total:.3e} A")
    labels = [str(index) for index in range(PRODUCT.cells)]
    return max(abs((points[label]["outp"] + points[label]["outn"]) / total - 1) for label in labels)



def read_output_curve(folder, points=None):
    """Read the output curve deck's two sweeps, each with the number of points that the deck sweeps."""
    points = points or CURVE_POINTS
    names = ["voltage", "current", "top", "supply", "outn_voltage", "outn_current"]
    sweeps = {}
    for group in ("units", "binary"):
        path = Path(folder) / f"curve_{group}.txt"
        try:
            sweeps[group] = read_print_table(path, names, points[group])
        except MeasureError as error:
            raise ModelError(str(error)) from None
    units, binary = sweeps["units"], sweeps["binary"]

    # Loads at about full-scale current, OUTP from its own sweep and OUTN while the units sit on it
    supply = float(np.median(units["supply"]))
    load_p = float(np.median((units["top"] - units["voltage"]) / units["current"]))
    load_n = float(np.median((binary["supply"] - binary["outn_voltage"]) / binary["outn_current"]))
    return OutputCurve(units["voltage"], units["current"], binary["voltage"], binary["current"],
                       supply, load_p, load_n)
