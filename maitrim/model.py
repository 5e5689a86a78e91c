"""Maitrim behavioural model"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from maitrim import rtc

UNITS = 32
BINARY_BITS = rtc.LSB_BITS
CODES = UNITS << BINARY_BITS

# Kit mismatch of sg13_hv_nmos, per square root of gate area, and absolute on W and L
VT_SIGMA_V_UM = 7e-3
BETA_SIGMA_UM = 0.005
WIDTH_SIGMA_UM = 3e-3
LENGTH_SIGMA_UM = 3e-3

RECORD_NAMES = ("outp", "outn", "bias")
ALL_OFF = "-1"


class ModelError(RuntimeError):
    """Block results that the model can't be built from."""


@dataclass
class Cells:
    """Output currents of the units and the binary cells (bit 0 first), in amperes."""

    units: np.ndarray
    binary: np.ndarray

    def __post_init__(self):
        self.units = np.asarray(self.units, float)
        self.binary = np.asarray(self.binary, float)
        if self.units.shape != (UNITS,) or self.binary.shape != (BINARY_BITS,):
            raise ModelError(f"{self.units.size} units and {self.binary.size} binary cells, "
                             f"where the array has {UNITS} and {BINARY_BITS}")
        if not (np.all(np.isfinite(self.units)) and np.all(np.isfinite(self.binary))):
            raise ModelError("a cell current is not a number")


# Mismatch record

def read_record(path):
    """Read the mismatch deck's record: each operating point by its label, as outp, outn and bias."""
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
        if label is None or match is None or match.group(1) not in RECORD_NAMES:
            raise ModelError(f"{path}:{number}: unreadable line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable number '{match.group(2)}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match.group(1)} is {value}")
        points[label][match.group(1)] = value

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
    labels = [ALL_OFF] + [str(index) for index in range(UNITS + BINARY_BITS)]
    missing = [label for label in labels if label not in points]
    if missing:
        raise ModelError(f"the record lacks point {', '.join(missing)}")
    off = points[ALL_OFF]["outp"]
    currents = np.array([points[str(index)]["outp"] - off for index in range(UNITS + BINARY_BITS)])
    return Cells(currents[:UNITS], currents[UNITS:])


def current_balance(points):
    """Largest departure of OUTP plus OUTN from the all-off total over the cell points, as a fraction.

    Every cell current reaches one output or the other, so a point whose sum strays was not solved.
    """
    total = points[ALL_OFF]["outn"] + points[ALL_OFF]["outp"]
    if not total > 0:
        raise ModelError(f"the all-off point carries {total:.3e} A")
    labels = [str(index) for index in range(UNITS + BINARY_BITS)]
    return max(abs((points[label]["outp"] + points[label]["outn"]) / total - 1) for label in labels)


# Static transfer

def output_current(cells, selection):
    """OUTP current for one encoder output."""
    units = sum(cells.units[unit] for unit in range(UNITS) if selection.unit_on >> unit & 1)
    binary = sum(cells.binary[bit] for bit in range(BINARY_BITS) if selection.bin_on >> bit & 1)
    return units + binary


def static_transfer(cells, rtc_on=False):
    """OUTP current at every code, in code order, from one pass of the encoder."""
    encoder = rtc.RtcEncoder(units=UNITS)
    return np.array([output_current(cells, encoder.encode(code, rtc_en=rtc_on)) for code in range(CODES)])


def endpoint_lsb(curve):
    """Step of the straight line through the first and last codes."""
    curve = np.asarray(curve, float)
    if curve.ndim != 1 or curve.size < 2:
        raise ModelError("a transfer curve needs two codes or more")
    step = (curve[-1] - curve[0]) / (curve.size - 1)
    if not step > 0:
        raise ModelError(f"the transfer curve does not rise from end to end ({step:.3e} a code)")
    return step


def inl(curve):
    """Distance from the endpoint line at each code, in LSB of that line."""
    curve = np.asarray(curve, float)
    return (curve - curve[0]) / endpoint_lsb(curve) - np.arange(curve.size)


def dnl(curve):
    """Each step less one LSB of the endpoint line; entry k is the step into code k + 1."""
    curve = np.asarray(curve, float)
    return np.diff(curve) / endpoint_lsb(curve) - 1


def worst(values):
    """Largest magnitude."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


# Cell statistics

def unit_sigma(cells):
    """Spread of the units as a fraction of their mean."""
    return float(np.std(cells.units, ddof=1) / np.mean(cells.units))


def binary_errors(cells):
    """Each binary cell against its share of the mean unit, as a fraction."""
    share = np.mean(cells.units) / (1 << BINARY_BITS)
    return cells.binary / (share * 2.0 ** np.arange(BINARY_BITS)) - 1


def part_sigma(width_um, length_um, gm_over_id):
    """Pelgrom spread of one source device's current, as a fraction."""
    area = width_um * length_um
    threshold = gm_over_id * VT_SIGMA_V_UM / math.sqrt(area)
    beta = BETA_SIGMA_UM / math.sqrt(area)
    return math.sqrt(threshold ** 2 + beta ** 2 + (WIDTH_SIGMA_UM / width_um) ** 2
                     + (LENGTH_SIGMA_UM / length_um) ** 2)


def cell_sigma(parts, gm_over_id):
    """Pelgrom spread of a cell of parallel parts (width and length in um), as a fraction.

    Each part carries a share in proportion to W/L and draws its mismatch alone.
    """
    if not parts:
        raise ModelError("a cell without parts")
    shares = np.array([width / length for width, length in parts])
    sigmas = np.array([part_sigma(width, length, gm_over_id) for width, length in parts])
    return float(math.sqrt(np.sum((shares * sigmas) ** 2)) / np.sum(shares))


def gm_over_id(low, high):
    """gm/ID of the array's sources from two operating points that differ only in reference current."""
    current_ratio = high["outn"] / low["outn"]
    step = high["bias"] - low["bias"]
    if not (current_ratio > 1 and step > 0):
        raise ModelError(f"raising the reference moved the full scale by a ratio of {current_ratio:.6f} "
                         f"and VBN by {step * 1e3:.4f} mV; both must rise")
    return math.log(current_ratio) / step
