"""Maitrim behavioural model"""

import math
from dataclasses import dataclass

import numpy as np

from maitrim import rtc
from maitrim.product import MAITRIM

PRODUCT = MAITRIM

# Kit mismatch of sg13_hv_nmos, per square root of gate area, and absolute on W and L
VT_SIGMA_V_UM = 7e-3
BETA_SIGMA_UM = 0.005
WIDTH_SIGMA_UM = 3e-3
LENGTH_SIGMA_UM = 3e-3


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
        if self.units.shape != (PRODUCT.units,) or self.binary.shape != (PRODUCT.binary_bits,):
            raise ModelError(f"{self.units.size} units and {self.binary.size} binary cells, "
                             f"where the array has {PRODUCT.units} and {PRODUCT.binary_bits}")
        if not (np.all(np.isfinite(self.units)) and np.all(np.isfinite(self.binary))):
            raise ModelError("a cell current is not a number")


# Output curve

@dataclass
class OutputCurve:
    """OUTP current of the units together and of the binary cells together against the OUTP voltage.

    Each cell's current at another output voltage follows its group's curve, which carries the
    code-dependent output conductance of the sources, cascodes and switches.
    """

    units_v: np.ndarray
    units_a: np.ndarray
    binary_v: np.ndarray
    binary_a: np.ndarray
    supply_v: float
    load_p_ohm: float
    load_n_ohm: float

    def __post_init__(self):
        for name in ("units", "binary"):
            voltage = np.asarray(getattr(self, f"{name}_v"), float)
            current = np.asarray(getattr(self, f"{name}_a"), float)
            if voltage.ndim != 1 or voltage.size < 3 or voltage.shape != current.shape:
                raise ModelError(f"the {name} curve has {voltage.size} voltages and {current.size} currents")
            if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current)) and np.all(current > 0)):
                raise ModelError(f"the {name} curve holds a current that is not a positive number")
            order = np.argsort(voltage)
            if np.any(np.diff(voltage[order]) <= 0):
                raise ModelError(f"the {name} curve repeats an output voltage")
            setattr(self, f"{name}_v", voltage[order])
            setattr(self, f"{name}_a", current[order])
        for name in ("load_p_ohm", "load_n_ohm"):
            if not 100 < getattr(self, name) < 1000:
                raise ModelError(f"{name} of {getattr(self, name):.1f} ohm is no rppd load")

    def current(self, group, voltage):
        """The group's current at each output voltage, refused outside the swept range."""
        voltages, currents = getattr(self, f"{group}_v"), getattr(self, f"{group}_a")
        voltage = np.asarray(voltage, float)
        if np.any(voltage < voltages[0]) or np.any(voltage > voltages[-1]):
            raise ModelError(f"output voltage {np.min(voltage):.4f} to {np.max(voltage):.4f} V is outside "
                             f"the {group} curve's {voltages[0]:.4f} to {voltages[-1]:.4f} V")
        return np.interp(voltage, voltages, currents)

    def conductance(self, group, voltage):
        """The group's output conductance at an output voltage, from the curve's slope."""
        voltages, currents = getattr(self, f"{group}_v"), getattr(self, f"{group}_a")
        return float(np.interp(voltage, voltages, np.gradient(currents, voltages)))


# Static output

class Dac:
    """The array's output currents for any selection of cells, with the output conductance."""

    ITERATIONS = 8

    def __init__(self, cells, curve=None, leakage_a=0.0):
        self.cells, self.curve, self.leakage_a = cells, curve, leakage_a
        if curve is None:
            self.unit_weights, self.binary_weights = cells.units, cells.binary
            return

        # Refer each cell to its group curve at the OUTP voltage of its own reading
        unit_voltage = curve.supply_v - curve.load_p_ohm * (cells.units + leakage_a)
        binary_voltage = curve.supply_v - curve.load_p_ohm * (cells.binary + leakage_a)
        self.unit_weights = cells.units / curve.current("units", unit_voltage)
        self.binary_weights = cells.binary / curve.current("binary", binary_voltage)

    def _settle(self, units_sum, binary_sum, load, leakage):
        """Solve I = leakage + sum of cells at V, with V = supply - load I."""
        units_sum, binary_sum = np.asarray(units_sum, float), np.asarray(binary_sum, float)
        if self.curve is None:
            return leakage + units_sum + binary_sum
        current = leakage + (units_sum * self.curve.current("units", self.curve.supply_v)
                             + binary_sum * self.curve.current("binary", self.curve.supply_v))
        for _ in range(self.ITERATIONS):
            voltage = self.curve.supply_v - load * current
            current = leakage + (units_sum * self.curve.current("units", voltage)
                                 + binary_sum * self.curve.current("binary", voltage))
        return current

    def cell_currents(self):
        """Each unit's and binary cell's current with OUTP at the supply."""
        if self.curve is None:
            return self.unit_weights, self.binary_weights
        return (self.unit_weights * self.curve.current("units", self.curve.supply_v),
                self.binary_weights * self.curve.current("binary", self.curve.supply_v))

    def currents(self, units_on, binary_on):
        """OUTP and OUTN currents for rows of unit and binary selections (booleans)."""
        units_on = np.atleast_2d(np.asarray(units_on, bool))
        binary_on = np.atleast_2d(np.asarray(binary_on, bool))
        load_p = self.curve.load_p_ohm if self.curve else 0.0
        load_n = self.curve.load_n_ohm if self.curve else 0.0
        outp = self._settle(units_on @ self.unit_weights, binary_on @ self.binary_weights, load_p, self.leakage_a)
        outn = self._settle(~units_on @ self.unit_weights, ~binary_on @ self.binary_weights, load_n, 0.0)
        return outp, outn


def unit_selection(counts, pointers, units=PRODUCT.units):
    """Rows of unit selections: count units round the ring from each pointer."""
    offsets = (np.arange(units)[None, :] - np.asarray(pointers)[:, None]) % units
    return offsets < np.asarray(counts)[:, None]


def binary_selection(codes):
    """Rows of binary cell selections, bit 0 first."""
    return (np.asarray(codes)[:, None] >> np.arange(PRODUCT.binary_bits)[None, :] & 1).astype(bool)


def pointer_sequence(samples, rtc_on=True, seed=rtc.DEFAULT_SEED):
    """The encoder's pointer at each sample from reset, by its own rule."""
    if not rtc_on:
        return np.zeros(samples, int)
    encoder = rtc.RtcEncoder(units=PRODUCT.units, seed=seed)
    pointers = np.empty(samples, int)
    for sample in range(samples):
        encoder.encode(0)
        pointers[sample] = encoder.pointer
    return pointers


def selections(codes, rtc_on=False, seed=rtc.DEFAULT_SEED):
    """Unit and binary selections of a code sequence from reset."""
    codes = np.asarray(codes, int)
    if np.any(codes < 0) or np.any(codes >= PRODUCT.codes):
        raise ModelError("a code is out of range")
    pointers = pointer_sequence(codes.size, rtc_on, seed)
    bits = PRODUCT.binary_bits
    return unit_selection(codes >> bits, pointers), binary_selection(codes & ((1 << bits) - 1))


def static_transfer(cells, rtc_on=False, curve=None, leakage_a=0.0):
    """OUTP current at every code, in code order, from one pass of the encoder."""
    units_on, binary_on = selections(np.arange(PRODUCT.codes), rtc_on)
    return Dac(cells, curve, leakage_a).currents(units_on, binary_on)[0]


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
    share = np.mean(cells.units) / (1 << PRODUCT.binary_bits)
    return cells.binary / (share * 2.0 ** np.arange(PRODUCT.binary_bits)) - 1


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


# Switching

SWITCHING_TERMS = ("late_on_s", "late_off_s", "glitch_on_p_c", "glitch_off_p_c", "glitch_on_n_c", "glitch_off_n_c")


@dataclass
class Switching:
    """Charge that each toggled cell adds to its clock period, against an instant step at the CLK edge.

    Each term holds one value a switch pair, the units first and then the binary cells, bit 0 first,
    and a single value stands for every pair. A cell turned onto OUTP delivers its current late, by
    the time from the CLK falling edge at the DAC's pin to its step's 50% point, so OUTP misses the
    cell's current times that time and OUTN keeps it as long. The glitch charges of the switch pair
    come on top and do not scale with the cell's current. A turn-off's charge holds the first period
    of its isolation tail, and a turn-on's the return of a side that was off for one period; the
    tail, if given, carries the rest.
    """

    late_on_s: np.ndarray
    late_off_s: np.ndarray
    glitch_on_p_c: np.ndarray
    glitch_off_p_c: np.ndarray
    glitch_on_n_c: np.ndarray
    glitch_off_n_c: np.ndarray
    group: tuple = (0.0, 0.0, 0.0, 0.0)
    group_units: int = 8
    unit_a: float = PRODUCT.unit_a
    tail: "Tail" = None

    def __post_init__(self):
        for name in SWITCHING_TERMS:
            values = np.asarray(getattr(self, name), float)
            if values.ndim == 0:
                values = np.full(PRODUCT.cells, float(values))
            if values.shape != (PRODUCT.cells,):
                raise ModelError(f"{name} holds {values.size} values, where the array has {PRODUCT.cells} "
                                 f"switch pairs")
            if not np.all(np.isfinite(values)):
                raise ModelError(f"a switching term ({name}) is not a number")
            setattr(self, name, values)
        self.group = tuple(float(value) for value in self.group)
        if len(self.group) != 4 or not all(math.isfinite(value) for value in self.group):
            raise ModelError(f"the group step's excess charges {self.group} are not four numbers")
        if not (self.group_units > 1 and self.unit_a > 0):
            raise ModelError(f"a group step of {self.group_units} units of {self.unit_a:.3e} A can't scale")
        for name in ("late_on_s", "late_off_s"):
            late = getattr(self, name)
            if np.any(late < 0) or np.any(late >= PRODUCT.period_s):
                pair = int(np.argmax((late < 0) | (late >= PRODUCT.period_s)))
                raise ModelError(f"pair {pair} settles {late[pair] * 1e9:.3f} ns late ({name}), outside one "
                                 f"clock period")


def switching_currents(switching, unit_currents, binary_currents, units_on, binary_on):
    """Mean extra OUTP and OUTN current of each period from the cells toggled at its start."""
    units_on = np.asarray(units_on, bool)
    binary_on = np.asarray(binary_on, bool)
    cells_on = np.concatenate([units_on, binary_on], axis=1)
    currents = np.concatenate([unit_currents, binary_currents])

    # Compare each period's selection with the one before, the last standing before the first
    before = np.roll(cells_on, 1, axis=0)
    turned_on = (cells_on & ~before).astype(float)
    turned_off = (before & ~cells_on).astype(float)

    # Delayed current of each toggled cell, then the glitch of its pair
    late = turned_off @ (currents * switching.late_off_s) - turned_on @ (currents * switching.late_on_s)
    outp = late + turned_on @ switching.glitch_on_p_c + turned_off @ switching.glitch_off_p_c
    outn = -late + turned_on @ switching.glitch_on_n_c + turned_off @ switching.glitch_off_n_c

    # Add the step's collective charge, none up to one unit and the group step's excess at its size
    # The group step's excess is taken to grow with the square of the net step, which is the
    # form that the full DAC's error beyond the single-cell charges shows on a full-scale tone.
    size = (turned_on @ currents - turned_off @ currents) / switching.unit_a
    magnitude = np.abs(size)
    share = np.where(magnitude > 1, (size ** 2 - magnitude) / (switching.group_units ** 2 - switching.group_units),
                     0.0)
    on_p, off_p, on_n, off_n = switching.group
    outp = outp + share * np.where(size > 0, on_p, off_p)
    outn = outn + share * np.where(size > 0, on_n, off_n)

    # Carry each side's isolation tail past its first period
    if switching.tail is not None:
        outp = outp + tail_charges(switching.tail, ~cells_on)
        outn = outn + tail_charges(switching.tail, cells_on)
    return outp / PRODUCT.period_s, outn / PRODUCT.period_s


# Return to zero

RTZ_TERMS = ("start_p_c", "start_n_c", "return_p_c", "return_n_c")


@dataclass
class ReturnToZero:
    """Charges of RTZ mode, where every data phase starts from the same state.

    A side that is on in a period's data phase gives its output half a period of its settled
    current and its start charge, and in the next period's RTZ phase its return, the output's
    fall after ISO falls. Each term holds one value a pair, the units first, and the floors are
    each output's charge in a period beyond those of its cells.
    """

    start_p_c: np.ndarray
    start_n_c: np.ndarray
    return_p_c: np.ndarray
    return_n_c: np.ndarray
    floor_p_c: float
    floor_n_c: float

    def __post_init__(self):
        for name in RTZ_TERMS:
            values = np.asarray(getattr(self, name), float)
            if values.ndim == 0:
                values = np.full(PRODUCT.cells, float(values))
            if values.shape != (PRODUCT.cells,) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} holds {values.size} values, where the array has {PRODUCT.cells} "
                                 f"finite ones")
            setattr(self, name, values)
        if not (math.isfinite(self.floor_p_c) and math.isfinite(self.floor_n_c)):
            raise ModelError("an RTZ floor is not a number")


def rtz_currents(rtz, outp, outn, units_on, binary_on):
    """Mean OUTP and OUTN current of each RTZ period from the settled currents of its data phase."""
    cells_on = np.concatenate([np.asarray(units_on, bool), np.asarray(binary_on, bool)], axis=1)
    before = np.roll(cells_on, 1, axis=0)
    charge_p = (outp * PRODUCT.period_s / 2 + cells_on @ rtz.start_p_c + before @ rtz.return_p_c + rtz.floor_p_c)
    charge_n = (outn * PRODUCT.period_s / 2 + ~cells_on @ rtz.start_n_c + ~before @ rtz.return_n_c
                + rtz.floor_n_c)
    return charge_p / PRODUCT.period_s, charge_n / PRODUCT.period_s


# Isolation tail

@dataclass
class Tail:
    """Charge that a switch's drain A draws from its output through the isolation device after the switch turns off.

    The isolation device is in weak inversion, so the current falls as charge / (t - start_s), with t
    from the CLK edge that turned the switch off, for a unit's side; each pair scales it by its weight.
    The side returns everything that it drew at its next turn-on. Beyond its first period, a side
    draws at most limit_c, what a side that was off since the operating point returns beyond one period.
    """

    charge_c: float
    start_s: float
    limit_c: float
    weights: np.ndarray

    def __post_init__(self):
        self.weights = np.asarray(self.weights, float)
        if self.weights.shape != (PRODUCT.cells,) or not np.all(np.isfinite(self.weights)):
            raise ModelError(f"the tail holds {self.weights.size} weights, where the array has {PRODUCT.cells} pairs")
        if not (math.isfinite(self.charge_c) and self.charge_c > 0 and self.limit_c > 0):
            raise ModelError(f"a tail of {self.charge_c:.3e} C up to {self.limit_c:.3e} C is no drain recharging")
        if not (math.isfinite(self.start_s) and -PRODUCT.period_s < self.start_s < PRODUCT.period_s / 2):
            raise ModelError(f"the tail starts {self.start_s * 1e9:.3f} ns from its edge, outside a period before "
                             f"it and half a period after")

    def drawn(self, periods):
        """Charge that a unit's side has drawn beyond its first period after that many periods off."""
        periods = np.asarray(periods, float)
        first = PRODUCT.period_s - self.start_s
        grown = self.charge_c * np.log(np.maximum(periods * PRODUCT.period_s - self.start_s, first) / first)
        return np.minimum(grown, self.limit_c)

    def current(self, time_s):
        """A unit's tail current at times after its edge."""
        time_s = np.asarray(time_s, float)
        return np.where(time_s > self.start_s, self.charge_c / np.maximum(time_s - self.start_s, 1e-15), 0.0)


NEVER_ON = 10 ** 9


def periods_off(off):
    """Periods that each side has been off, the current one counted, 0 while on; the sequence repeats.

    A side that is never on counts as off for NEVER_ON periods, long past any tail.
    """
    off = np.asarray(off, bool)
    periods = off.shape[0]
    twice = np.concatenate([off, off])
    index = np.arange(2 * periods)[:, None]
    last_on = np.maximum.accumulate(np.where(twice, -1, index), axis=0)
    count = np.where(twice, index - last_on, 0)[periods:]
    return np.where(np.all(off, axis=0), NEVER_ON, count)


def tail_charges(tail, off):
    """Each period's tail charge of the sides that are off, less what the sides turned on return."""
    count = periods_off(off)
    before = np.roll(count, 1, axis=0)
    drawn = np.where(count > 1, tail.drawn(count) - tail.drawn(count - 1), 0.0)
    returned = np.where((count == 0) & (before > 0), tail.drawn(before), 0.0)
    return (drawn - returned) @ tail.weights


# Sampled output

def output_sequence(dac, codes, rtc_on, switching=None, noise_rms_a=0.0, rng=None, seed=rtc.DEFAULT_SEED,
                    reset_periods=0):
    """Mean differential output current (OUTP less OUTN) of each clock period, and OUTP alone.

    Switching terms of NRZ mode (Switching) or RTZ mode (ReturnToZero) can be given. The sequence
    repeats, unless reset_periods puts that many periods with every cell on OUTN before it, as after
    a reset. Noise is drawn as white samples of the given rms, an estimate from .noise of the held circuit.
    """
    units_on, binary_on = selections(codes, rtc_on, seed)
    if reset_periods:
        units_on = np.concatenate([np.zeros((reset_periods, PRODUCT.units), bool), units_on])
        binary_on = np.concatenate([np.zeros((reset_periods, PRODUCT.binary_bits), bool), binary_on])
    outp, outn = dac.currents(units_on, binary_on)
    if isinstance(switching, ReturnToZero):
        outp, outn = rtz_currents(switching, outp, outn, units_on, binary_on)
    elif switching is not None:
        unit_currents, binary_currents = dac.cell_currents()
        extra_p, extra_n = switching_currents(switching, unit_currents, binary_currents, units_on, binary_on)
        outp, outn = outp + extra_p, outn + extra_n
    outp, outn = outp[reset_periods:], outn[reset_periods:]
    difference = outp - outn
    if noise_rms_a:
        if rng is None:
            raise ModelError("noise needs a seeded generator")
        difference = difference + rng.normal(0.0, noise_rms_a, difference.size)
    return difference, outp
