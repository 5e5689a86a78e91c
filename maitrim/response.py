"""Cell step response"""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from maitrim import blocks, measure
from maitrim.measure import MeasureError
from maitrim.model import ModelError, ReturnToZero, Switching, Tail
from maitrim.ngspice import ROOT, SimulationError, environment
from maitrim.product import MAITRIM as PRODUCT

DECK = ROOT / "benches/cell_step.sp"
RECORD = "cell_step.txt"
OUTP, OUTN, CLOCK = "i(vsensep)", "i(vsensen)", "v(clk)"
EDGE_SEARCH = 2e-9

# CLK falling edges of the deck at which cells toggle
BINARY_EDGES = tuple(40e-9 + 40e-9 * bit for bit in range(PRODUCT.binary_bits))
UNIT_EDGE = 240e-9
TOGGLE_EDGE = 280e-9
RETURN_EDGE = 300e-9
GROUP_EDGE = 320e-9
GROUP_FIRST = 16
GROUP_UNITS = 8
GROUP_NAME = f"units {GROUP_FIRST} to {GROUP_FIRST + GROUP_UNITS - 1}"

# Each gate pair crosses within this time of its edge
CROSSING_WINDOW = 4e-9

# Settled levels are means over 1 ns that ends 0.2 ns before the next edge, as in the DAC benches
LEVEL_WINDOW = 1e-9
LEVEL_GUARD = 0.2e-9

# Each pair's spans on OUTP in the deck, start and end edges; before the first edge every cell is on OUTN
MIDDLE_UNITS = range(1, 16)
DECK_SPANS = {
    **{unit: ((20e-9, 280e-9), (300e-9, math.inf)) for unit in MIDDLE_UNITS},
    0: ((UNIT_EDGE, UNIT_EDGE + 20e-9), (TOGGLE_EDGE, RETURN_EDGE)),
    **{unit: ((TOGGLE_EDGE, RETURN_EDGE), (GROUP_EDGE, GROUP_EDGE + 20e-9)) for unit in range(16, 24)},
    **{unit: ((TOGGLE_EDGE, RETURN_EDGE),) for unit in range(24, 32)},
    **{PRODUCT.units + bit: ((edge, edge + 20e-9), (TOGGLE_EDGE, RETURN_EDGE)) for bit, edge in enumerate(BINARY_EDGES)},
}

# Isolation tail: OUTN at the ends of the periods from 40 to 240 ns, after the middle units left it at 20 ns
TAIL_EDGE = 20e-9
TAIL_READINGS = tuple(40e-9 + 40e-9 * k for k in range(6))
TAIL_START_RANGE = (-19.5e-9, 5e-9)

# Tail's limit over its charge: the group step's OUTP turn-on excess a unit over the tail's charge, in the
# cell step record of the drawn array without mismatch at tt (0.3506 over 0.2579 fC, the dynamic_rtc run
# of the clean-clone CI run of commit af13756)
TAIL_LIMIT_RATIO = 1.36

# Each pair's share of a unit's drain capacitance, by the width of its switch
PAIR_WEIGHTS = np.concatenate([np.ones(PRODUCT.units), [0.31 / 5, 0.31 / 5, 0.62 / 5, 1.26 / 5, 2.5 / 5]])

# RTZ mode: the data phase is the second half of each period
HALF = PRODUCT.period_s / 2
RTZ_STOP = UNIT_EDGE + 2 * PRODUCT.period_s + 4e-9

# Checks
STEP_RANGE = 0.25
SETTLE_BAND_A = 1.023e-6
REPEAT_TOLERANCE_A = 0.1e-6
BALANCE_TOLERANCE = 0.02
BALANCE_FLOOR_A = 0.05e-6

# In RTZ mode both outputs' settled levels move together by about 0.2 to 0.5 uA between periods whose data
# phases start with a cell input falling and rising, whatever the cell, so a cell's step and start are read
# from OUTP less OUTN, and a shift of more than 1 uA together is refused.
RTZ_COMMON_A = 1e-6


def gate_columns():
    """Record columns of every switch pair's gates, units first, then the binary cells from bit 0."""
    names = [str(unit) for unit in range(PRODUCT.units)] + [f"b{bit}" for bit in range(PRODUCT.binary_bits)]
    return [(f"v(xdac.gp{name})", f"v(xdac.gn{name})") for name in names]


@dataclass
class Step:
    """One cell switched onto OUTP and back; currents in A, charges in C, times in s."""

    unit_a: float
    outp_off_a: float
    outp_on_a: float
    charge_on_c: float
    charge_off_c: float
    charge_on_n_c: float
    charge_off_n_c: float

    @property
    def residue_c(self):
        """What is left on OUTP after one turn-on and one turn-off."""
        return self.charge_on_c + self.charge_off_c


@dataclass
class Response(Step):
    """Unit 0's step, with the delay of its OUTP current and the glitch beyond a step at that delay."""

    delay_rise_s: float
    delay_fall_s: float
    glitch_on_c: float
    glitch_off_c: float


@dataclass
class CellStep:
    """Everything that the cell step deck gives the model.

    The crossing times of every switch pair's gates are taken at the edges where every cell
    toggles, after the CLK edge at the DAC's pin, units first and then the binary cells from bit 0.
    """

    unit: Response
    binary: list
    crossing_on_s: np.ndarray
    crossing_off_s: np.ndarray
    unit_crossing_on_s: float
    unit_crossing_off_s: float
    group: Step = None
    tail: Tail = None


def falling_edge(time_s, clock, near):
    """The 50% point of the CLK falling edge closest to a nominal time."""
    try:
        return measure.edge_near(measure.falling_edges(time_s, clock), near, EDGE_SEARCH)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def integral(time_s, value, start, stop):
    """Trapezoidal integral of a record between two times, with the ends interpolated."""
    inside = (time_s > start) & (time_s < stop)
    times = np.concatenate(([start], time_s[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_s, value)], value[inside], [np.interp(stop, time_s, value)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def level(time_s, value, end):
    try:
        return measure.settled_value(time_s, value, end - LEVEL_GUARD, LEVEL_WINDOW)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def half_time(time_s, current, edge, start, final, name):
    """Delay from the edge to the last crossing of the step's 50% level within one period.

    The last crossing is taken because the gate feedthrough can swing the current past 50% first.
    """
    remaining = (final - current) / (final - start)
    window = np.nonzero((time_s >= edge) & (time_s <= edge + PRODUCT.period_s))[0]
    crossed = np.nonzero((remaining[window[:-1]] > 0.5) & (remaining[window[1:]] <= 0.5))[0]
    if crossed.size == 0:
        raise ModelError(f"{name}: no step through its 50% point within one period of the edge at "
                         f"{edge * 1e9:.3f} ns")
    k = window[crossed[-1] + 1]
    fraction = (remaining[k - 1] - 0.5) / (remaining[k - 1] - remaining[k])
    return time_s[k - 1] + fraction * (time_s[k] - time_s[k - 1]) - edge


def gate_crossing(time_s, difference, edge, name):
    """Time after the edge at which GP - GN changes sign, and +1 for a turn-on or -1 for a turn-off."""
    if time_s[-1] < edge + CROSSING_WINDOW:
        raise ModelError(f"{name}: the record ends at {time_s[-1] * 1e9:.3f} ns, before the gates cross")
    window = np.nonzero((time_s >= edge) & (time_s <= edge + CROSSING_WINDOW))[0]
    high = difference[window] > 0
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if changes.size != 1:
        raise ModelError(f"{name}: GP - GN changes sign {changes.size} times within "
                         f"{CROSSING_WINDOW * 1e9:g} ns of the edge at {edge * 1e9:.3f} ns, where once is expected")
    k = window[changes[0]]
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return time_s[k] + fraction * (time_s[k + 1] - time_s[k]) - edge, 1 if high[-1] else -1


def read_step(time_s, outp, outn, clock, on_near, nominal_a, name):
    """Levels and charges of one cell turned on at the edge near a time and off one period later."""
    on_edge = falling_edge(time_s, clock, on_near)
    off_edge = falling_edge(time_s, clock, on_near + PRODUCT.period_s)
    end_edge = falling_edge(time_s, clock, on_near + 2 * PRODUCT.period_s)

    # Read the settled levels
    before_p, before_n = level(time_s, outp, on_edge), level(time_s, outn, on_edge)
    on_p, on_n = level(time_s, outp, off_edge), level(time_s, outn, off_edge)
    off_p, off_n = level(time_s, outp, end_edge), level(time_s, outn, end_edge)

    # Check the step against the cell
    step = on_p - off_p
    if abs(step / nominal_a - 1) > STEP_RANGE:
        raise ModelError(f"{name}: OUTP steps by {step * 1e6:.3f} uA, more than {STEP_RANGE:.0%} from "
                         f"{nominal_a * 1e6:.0f} uA")
    if abs((off_n - on_n) - step) > max(BALANCE_TOLERANCE * step, BALANCE_FLOOR_A):
        raise ModelError(f"{name}: OUTN falls by {(off_n - on_n) * 1e6:.3f} uA where OUTP rises by "
                         f"{step * 1e6:.3f} uA")

    # Check settling within half a period, then the levels with the cell off
    for output, current, edge, final in (("OUTP on", outp, on_edge, on_p), ("OUTP off", outp, off_edge, off_p),
                                         ("OUTN on", outn, on_edge, on_n), ("OUTN off", outn, off_edge, off_n)):
        middle = level(time_s, current, edge + PRODUCT.period_s / 2)
        if abs(middle - final) > SETTLE_BAND_A:
            raise ModelError(f"{name}, {output}: {abs(middle - final) * 1e6:.3f} uA from its final value half a "
                             f"period after the edge, outside {SETTLE_BAND_A * 1e6:.3f} uA")
    for output, first, last in (("OUTP", before_p, off_p), ("OUTN", before_n, off_n)):
        if abs(first - last) > REPEAT_TOLERANCE_A:
            raise ModelError(f"{name}: {output} reads {first * 1e6:.4f} uA before the step and {last * 1e6:.4f} uA "
                             f"after it, with the cell off both times")

    # Integrate the charge of each toggle over the period that it starts
    charges = (integral(time_s, outp - on_p, on_edge, on_edge + PRODUCT.period_s),
               integral(time_s, outp - off_p, off_edge, off_edge + PRODUCT.period_s),
               integral(time_s, outn - on_n, on_edge, on_edge + PRODUCT.period_s),
               integral(time_s, outn - off_n, off_edge, off_edge + PRODUCT.period_s))
    return Step(step, off_p, on_p, *charges), (on_edge, off_edge)


def deck_edges(time_s, clock):
    """The CLK falling edges of the deck by their nominal times, each pair's turn-on and turn-off times."""
    edges = {}
    for spans in DECK_SPANS.values():
        for span in spans:
            for near in span:
                if math.isfinite(near) and near not in edges and near < time_s[-1]:
                    edges[near] = falling_edge(time_s, clock, near)
    return edges


def deck_tails(time_s, edges, tail):
    """Tail currents on OUTP and OUTN that the deck's history gives, each side from its turn-off to its turn-on."""
    outp, outn = np.zeros_like(time_s), np.zeros_like(time_s)
    for pair, spans in DECK_SPANS.items():
        weight = tail.weights[pair]

        # Each span on OUTP ends a tail on OUTP and starts one on OUTN, and the reverse at its end
        starts = [edges.get(start, math.inf) for start, _ in spans]
        ends = [edges.get(end, math.inf) for _, end in spans]
        for index, start in enumerate(starts):
            if math.isfinite(start):
                stop = ends[index]
                inside = (time_s > start) & (time_s < stop)
                outn[inside] += weight * tail.current(time_s[inside] - start)
        for index, end in enumerate(ends):
            if math.isfinite(end):
                stop = starts[index + 1] if index + 1 < len(starts) else math.inf
                inside = (time_s > end) & (time_s < stop)
                outp[inside] += weight * tail.current(time_s[inside] - end)
    return outp, outn


def fit_tail(time_s, outn, clock):
    """The unit's tail from OUTN after the middle units leave it, as level + 15 charge / (t - start)."""
    edge = falling_edge(time_s, clock, TAIL_EDGE)
    ends = [falling_edge(time_s, clock, near) for near in TAIL_READINGS]
    stops = np.array([end - LEVEL_GUARD - edge for end in ends])
    readings = np.array([level(time_s, outn, end) for end in ends])

    # Solve level and charge by least squares at each start, then take the best start
    # Each reading is a window's mean, so the basis is the mean of 1 / (t - start) over the window.
    def solve(start):
        shape = np.log((stops - start) / (stops - LEVEL_WINDOW - start)) / LEVEL_WINDOW
        basis = np.column_stack([np.ones(stops.size), len(MIDDLE_UNITS) * shape])
        terms, *_ = np.linalg.lstsq(basis, readings, rcond=None)
        return terms, float(np.sum((basis @ terms - readings) ** 2))

    starts = np.linspace(*TAIL_START_RANGE, 401)
    best = int(np.argmin([solve(start)[1] for start in starts]))
    if best in (0, starts.size - 1):
        raise ModelError(f"the OUTN tail after {TAIL_EDGE * 1e9:g} ns fits best with a start at the end of the "
                         f"searched range, {starts[best] * 1e9:.2f} ns from the edge")

    # Refine the start between its neighbours
    step = starts[1] - starts[0]
    fine = np.linspace(starts[best] - step, starts[best] + step, 201)
    start = float(fine[int(np.argmin([solve(value)[1] for value in fine]))])
    (_, charge), error = solve(start)
    if not charge > 0:
        raise ModelError(f"OUTN holds no isolation tail after the middle units leave it ({charge:.3e} C a unit)")
    return charge, start, math.sqrt(error / stops.size)


def read_finite(path, names):
    """Read a cell step record's columns, every value a number."""
    try:
        data = measure.read_columns(path, names)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} holds a value that is not a number")
    return data


def read_response(path):
    """Read the cell step record: unit 0's step, each binary cell's step and every pair's gate crossings."""
    columns = gate_columns()
    data = read_finite(path, [OUTP, OUTN, CLOCK] + [name for pair in columns for name in pair])
    time_s, outp, outn, clock = data["time"], data[OUTP], data[OUTN], data[CLOCK]
    if time_s[-1] < GROUP_EDGE + 2 * PRODUCT.period_s - LEVEL_GUARD:
        raise ModelError(f"{path}: the record ends at {time_s[-1] * 1e9:.3f} ns, before the last level")

    # Fit the isolation tail, then take every side's tail out of the record
    # The sides off since the operating point carry none, and a turn-on returns what its side drew.
    # The tail's limit comes from the group step in switching_from_step; the deck's sides stay below it.
    charge, start, spread = fit_tail(time_s, outn, clock)
    tail = Tail(charge, start, math.inf, PAIR_WEIGHTS)
    tail_p, tail_n = deck_tails(time_s, deck_edges(time_s, clock), tail)
    outp, outn = outp - tail_p, outn - tail_n

    # Step unit 0, then time its current
    step, (on_edge, off_edge) = read_step(time_s, outp, outn, clock, UNIT_EDGE, PRODUCT.unit_a, "unit 0")
    delay_rise = half_time(time_s, outp, on_edge, step.outp_off_a, step.outp_on_a, "unit 0 turn-on")
    delay_fall = half_time(time_s, outp, off_edge, step.outp_on_a, step.outp_off_a, "unit 0 turn-off")
    unit = Response(**vars(step), delay_rise_s=delay_rise, delay_fall_s=delay_fall,
                    glitch_on_c=step.charge_on_c + step.unit_a * delay_rise,
                    glitch_off_c=step.charge_off_c - step.unit_a * delay_fall)
    gates = data[columns[0][0]] - data[columns[0][1]]
    (own_on, rising), (own_off, falling) = (gate_crossing(time_s, gates, on_edge, "unit 0 turn-on"),
                                            gate_crossing(time_s, gates, off_edge, "unit 0 turn-off"))
    if (rising, falling) != (1, -1):
        raise ModelError("unit 0: its gates do not turn on and then off with its current")

    # Step each binary cell
    binary = [read_step(time_s, outp, outn, clock, edge, PRODUCT.binary_a(bit), f"bit {bit}")[0]
              for bit, edge in enumerate(BINARY_EDGES)]

    # Time every pair's gates where all toggle and toggle back
    edges = [falling_edge(time_s, clock, near) for near in (TOGGLE_EDGE, RETURN_EDGE)]
    crossing_on, crossing_off = np.zeros(PRODUCT.cells), np.zeros(PRODUCT.cells)
    for index, (positive, negative) in enumerate(columns):
        name = f"unit {index}" if index < PRODUCT.units else f"bit {index - PRODUCT.units}"
        found = [gate_crossing(time_s, data[positive] - data[negative], edge, name) for edge in edges]
        if sorted(direction for _, direction in found) != [-1, 1]:
            raise ModelError(f"{name}: its gates do not turn on at one of the edges near {TOGGLE_EDGE * 1e9:g} "
                             f"and {RETURN_EDGE * 1e9:g} ns and off at the other")
        for delay, direction in found:
            if direction > 0:
                crossing_on[index] = delay
            else:
                crossing_off[index] = delay

    # Step the group of units together across mid-scale
    group = read_step(time_s, outp, outn, clock, GROUP_EDGE, GROUP_UNITS * PRODUCT.unit_a, GROUP_NAME)[0]

    result = CellStep(unit, binary, crossing_on, crossing_off, own_on, own_off, group, tail)
    figures = [*vars(unit).values(), *(value for cell in binary + [group] for value in vars(cell).values()),
               own_on, own_off, charge, start, spread]
    if not (all(math.isfinite(value) for value in figures) and np.all(np.isfinite(crossing_on))
            and np.all(np.isfinite(crossing_off))):
        raise ModelError(f"{path}: a step figure is not a number")
    return result


def switching_from_step(step):
    """The model's switching terms from the cell step deck.

    Each pair's delay is unit 0's, moved by the time between its own gate crossing and unit 0's
    at the same edge. The units take unit 0's glitch, and each binary cell its own, which is its
    measured charge less its current times its own delay.
    """
    units = PRODUCT.units
    unit = step.unit
    if len(step.binary) != PRODUCT.binary_bits:
        raise ModelError(f"{len(step.binary)} binary steps, where the array has {PRODUCT.binary_bits} binary cells")
    for name in ("crossing_on_s", "crossing_off_s"):
        if np.shape(getattr(step, name)) != (PRODUCT.cells,):
            raise ModelError(f"{name} holds {np.size(getattr(step, name))} times, where the array has "
                             f"{PRODUCT.cells} switch pairs")
    late_on = unit.delay_rise_s + step.crossing_on_s - step.crossing_on_s[0]
    late_off = unit.delay_fall_s + step.crossing_off_s - step.crossing_off_s[0]

    # Take the glitch of the units from unit 0, of each binary cell from its own step
    currents = np.concatenate([np.full(units, unit.unit_a), [cell.unit_a for cell in step.binary]])
    charges = {name: np.concatenate([np.full(units, getattr(unit, name)),
                                     [getattr(cell, name) for cell in step.binary]])
               for name in ("charge_on_c", "charge_off_c", "charge_on_n_c", "charge_off_n_c")}
    own_on = currents * np.concatenate([np.full(units, late_on[0]), late_on[units:]])
    own_off = currents * np.concatenate([np.full(units, late_off[0]), late_off[units:]])
    glitches = (charges["charge_on_c"] + own_on, charges["charge_off_c"] - own_off,
                charges["charge_on_n_c"] - own_on, charges["charge_off_n_c"] + own_off)
    if step.group is None:
        if step.tail is not None:
            raise ModelError("the tail's limit comes from the group step, which the cell step lacks")
        return Switching(late_on, late_off, *glitches)

    # Take what the group step moves beyond its units' own charges, each pair at its own delay
    members = slice(GROUP_FIRST, GROUP_FIRST + GROUP_UNITS)
    own = (np.sum(glitches[0][members] - unit.unit_a * late_on[members]),
           np.sum(glitches[1][members] + unit.unit_a * late_off[members]),
           np.sum(glitches[2][members] + unit.unit_a * late_on[members]),
           np.sum(glitches[3][members] - unit.unit_a * late_off[members]))
    measured = (step.group.charge_on_c, step.group.charge_off_c, step.group.charge_on_n_c,
                step.group.charge_off_n_c)
    excess = tuple(whole - parts for whole, parts in zip(measured, own))
    if step.tail is None:
        return Switching(late_on, late_off, *glitches, group=excess, group_units=GROUP_UNITS, unit_a=unit.unit_a)

    # Refer every OUTP turn-on to one period off
    # Unit 0 and the binary cells first reach OUTP from the operating point, where drain A sits at its
    # DC level and returns more than after one period off. That difference also limits the tail. It is
    # the tail's charge times TAIL_LIMIT_RATIO, taken from the group step without mismatch, where the
    # group's second turn-on comes one period after its turn-off; under mismatch the group's excess is
    # the difference of larger charges and read -0.38 to -0.83 fC a unit on three samples.
    limit = TAIL_LIMIT_RATIO * step.tail.charge_c
    glitches = (glitches[0] + step.tail.weights * limit, *glitches[1:])
    tail = Tail(step.tail.charge_c, step.tail.start_s, limit, step.tail.weights)
    group = (excess[0] - GROUP_UNITS * limit, *excess[1:])
    return Switching(late_on, late_off, *glitches, group=group, group_units=GROUP_UNITS, unit_a=unit.unit_a,
                     tail=tail)


def rtz_charges(time_s, value, edge):
    """Charge of a record in the RTZ half and in the data half of the period that starts at an edge."""
    middle = edge + HALF
    return integral(time_s, value, edge, middle), integral(time_s, value, middle, edge + PRODUCT.period_s)


@dataclass
class RtzStep:
    """One cell's data phase in RTZ mode: its settled step, its start charge and its return on each output.

    The start is taken from OUTP less OUTN, so it holds for both outputs, and common_a is the shift of
    both outputs' settled levels together that the step's period showed beyond the cell.
    """

    unit_a: float
    common_a: float
    start_c: float
    return_p_c: float
    return_n_c: float

    def data_charge(self, output=None):
        """What the cell's data phase gives an output in all, its return included; both outputs' mean by default."""
        returned = (self.return_p_c + self.return_n_c) / 2 if output is None else getattr(self, f"return_{output}_c")
        return self.unit_a * HALF + self.start_c + returned


@dataclass
class RtzResponse:
    """The cell step deck in RTZ mode: unit 0, the binary cells, and each whole period's charge on both outputs."""

    unit: RtzStep
    binary: list
    periods: list


def read_rtz_step(time_s, outp, outn, clock, on_near, nominal_a, name, reference):
    """A cell on for one data phase: its start charge in that period and its return in the next.

    The cell-off reference is the period before or the one after (reference "before" or "after").
    """
    on_edge = falling_edge(time_s, clock, on_near)
    off_edge = falling_edge(time_s, clock, on_near + PRODUCT.period_s)
    reference_edge = {"before": falling_edge(time_s, clock, on_near - PRODUCT.period_s), "after": off_edge}[reference]

    # Read the settled levels and the data halves against the reference, OUTP less OUTN and together
    moved, data = {}, {}
    for output, current in (("p", outp), ("n", outn)):
        moved[output] = level(time_s, current, off_edge) - level(time_s, current, reference_edge + PRODUCT.period_s)
        data[output] = rtz_charges(time_s, current, on_edge)[1] - rtz_charges(time_s, current, reference_edge)[1]
    step, common = (moved["p"] - moved["n"]) / 2, (moved["p"] + moved["n"]) / 2
    if abs(step / nominal_a - 1) > STEP_RANGE:
        raise ModelError(f"{name}: the RTZ data phase moves OUTP less OUTN by {2 * step * 1e6:.3f} uA, more than "
                         f"{STEP_RANGE:.0%} from twice {nominal_a * 1e6:.0f} uA")
    if abs(common) > RTZ_COMMON_A:
        raise ModelError(f"{name}: both outputs' settled levels move together by {common * 1e6:.3f} uA in its data "
                         f"phase, more than {RTZ_COMMON_A * 1e6:.1f} uA")

    # Take the return from the RTZ halves of the period after and of its own
    returns = {output: rtz_charges(time_s, current, off_edge)[0] - rtz_charges(time_s, current, on_edge)[0]
               for output, current in (("p", outp), ("n", outn))}
    return RtzStep(step, common, (data["p"] - data["n"]) / 2 - step * HALF, returns["p"], -returns["n"])


def deck_selections(edge_near):
    """Units and binary cells on OUTP in the data phase of the RTZ deck's period that starts near a time."""
    cells_on = np.zeros(PRODUCT.cells, bool)
    for pair, spans in DECK_SPANS.items():
        cells_on[pair] = any(start - 1e-9 < edge_near < end - 1e-9 for start, end in spans)
    return cells_on


def read_rtz_response(path):
    """Read the cell step record of RTZ mode: unit 0's and each binary cell's data phase, and each period's charge.

    rtz_from_step takes the floors from the periods' charges against the model's settled currents.
    """
    data = read_finite(path, [OUTP, OUTN, CLOCK])
    time_s, outp, outn, clock = data["time"], data[OUTP], data[OUTN], data[CLOCK]
    if time_s[-1] < UNIT_EDGE + 2 * PRODUCT.period_s:
        raise ModelError(f"{path}: the record ends at {time_s[-1] * 1e9:.3f} ns, before unit 0's return")

    # Take unit 0 against the period before and each binary cell against the one after
    # Every cell's input moves in the data phase after unit 0's, which shifts ISO's rise, and the
    # first period after the operating point is not yet settled, which bit 0's before would be.
    unit = read_rtz_step(time_s, outp, outn, clock, UNIT_EDGE, PRODUCT.unit_a, "unit 0", "before")
    binary = [read_rtz_step(time_s, outp, outn, clock, edge, PRODUCT.binary_a(bit), f"bit {bit}", "after")
              for bit, edge in enumerate(BINARY_EDGES)]

    # Keep every whole period's charge for the floors
    periods = [(near, falling_edge(time_s, clock, near)) for near in np.arange(40e-9, UNIT_EDGE + 1e-9, 20e-9)]
    charges = [(near, integral(time_s, outp, edge, edge + PRODUCT.period_s),
                integral(time_s, outn, edge, edge + PRODUCT.period_s)) for near, edge in periods]
    figures = [value for cell in [unit] + binary for value in vars(cell).values()]
    figures += [value for _, charge_p, charge_n in charges for value in (charge_p, charge_n)]
    if not all(math.isfinite(value) for value in figures):
        raise ModelError(f"{path}: an RTZ step figure is not a number")
    return RtzResponse(unit, binary, charges)


def rtz_from_step(step, dac):
    """The model's RTZ terms: unit 0's charges on every unit, each binary cell's own, and each output's floor.

    The floor of an output is the mean over the deck's periods from 40 ns to unit 0's return of its
    charge less the model's charges of that period.
    """
    unit, binary, charges = step.unit, step.binary, step.periods
    if len(binary) != PRODUCT.binary_bits:
        raise ModelError(f"{len(binary)} binary steps, where the array has {PRODUCT.binary_bits} binary cells")
    terms = {f"{term}_c": np.concatenate([np.full(PRODUCT.units, getattr(unit, f"{source}_c")),
                                          [getattr(cell, f"{source}_c") for cell in binary]])
             for term, source in (("start_p", "start"), ("start_n", "start"), ("return_p", "return_p"),
                                  ("return_n", "return_n"))}
    partial = ReturnToZero(**terms, floor_p_c=0.0, floor_n_c=0.0)

    # Take each output's floor against the model's periods of the deck
    cells_on = np.array([deck_selections(near) for near, _, _ in charges])
    before = np.array([deck_selections(near - PRODUCT.period_s) for near, _, _ in charges])
    units, bits = cells_on[:, :PRODUCT.units], cells_on[:, PRODUCT.units:]
    outp, outn = dac.currents(units, bits)
    modelled_p = outp * HALF + cells_on @ partial.start_p_c + before @ partial.return_p_c
    modelled_n = outn * HALF + ~cells_on @ partial.start_n_c + ~before @ partial.return_n_c
    floors_p = np.array([charge for _, charge, _ in charges]) - modelled_p
    floors_n = np.array([charge for _, _, charge in charges]) - modelled_n
    spread = float(np.ptp(floors_p - floors_n))
    return ReturnToZero(**terms, floor_p_c=float(np.mean(floors_p)), floor_n_c=float(np.mean(floors_n))), spread


def binary_rtz_errors(step):
    """Each binary cell's data-phase charge beyond its current's share of unit 0's, in LSB.

    One LSB is a thirty-second of unit 0's data-phase charge, both outputs' mean.
    """
    unit = step.unit
    lsb = unit.data_charge() / (1 << PRODUCT.binary_bits)
    return [(cell.data_charge() - unit.data_charge() * cell.unit_a / unit.unit_a) / lsb for cell in step.binary]


def log_text(path):
    return path.read_text(errors="replace") if path.is_file() else ""


RTZ_RECORD = "cell_step_rtz.txt"
RTZ_REPLACE = {"VRTZ rtzsrc 0 0": "VRTZ rtzsrc 0 {dvdd}", f"wrdata {RECORD}": f"wrdata {RTZ_RECORD}",
               "tran 0.1n 362n 0 2n": f"tran 0.1n {RTZ_STOP * 1e9:g}n 0 2n"}


def run_deck(env, rtz=False):
    """Run the cell step deck in the signoff run folder, NRZ or RTZ mode; return its record's path."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    name, record = ("cell_step_rtz", RTZ_RECORD) if rtz else ("cell_step", RECORD)
    (folder / record).unlink(missing_ok=True)
    print(f"cell step deck, {'RTZ' if rtz else 'NRZ'} mode: the DAC top at mid-scale, unit 0 and each binary cell "
          f"stepped alone, then every cell toggled and back, trim code 16", flush=True)
    try:
        blocks.timed_run(name, "* Maitrim cell step", DECK, env, RTZ_REPLACE if rtz else None, retry=True)
    except SimulationError as error:
        # Name the kit cells that the bench's netlist lacks, which the DAC top instantiates
        log = log_text(folder / f"{name}.log")
        missing = sorted(set(re.findall(r"unknown subckt:.*\s(\S+)\s*$", log, re.MULTILINE)))
        if missing:
            raise SimulationError(f"{error}; the netlist lacks {', '.join(missing)}, which the DAC top instantiates, "
                                  f"so the bench must list it among its cells") from None
        raise
    if not (folder / record).is_file():
        raise SimulationError(f"{folder / record}: ngspice left no record")
    return folder / record


def run_step(env):
    """Run the cell step deck in NRZ mode and read its record."""
    return read_response(run_deck(env))


def report(step):
    """Print the step of unit 0, the binary cells' charges and the spread of the pairs' timing."""
    unit = step.unit
    print(f"unit 0: OUTP {unit.outp_off_a * 1e6:.3f} uA off, {unit.outp_on_a * 1e6:.3f} uA on; current 50% "
          f"{unit.delay_rise_s * 1e9:.4f} ns after CLK on, {unit.delay_fall_s * 1e9:.4f} ns off; gates cross "
          f"{step.unit_crossing_on_s * 1e9:.4f} and {step.unit_crossing_off_s * 1e9:.4f} ns", flush=True)
    print(f"unit 0: charge on OUTP {unit.charge_on_c * 1e15:+.3f} fC on, {unit.charge_off_c * 1e15:+.3f} fC off, "
          f"residue {unit.residue_c * 1e15:+.3f} fC; on OUTN {unit.charge_on_n_c * 1e15:+.3f} and "
          f"{unit.charge_off_n_c * 1e15:+.3f} fC", flush=True)
    for bit, cell in enumerate(step.binary):
        print(f"bit {bit}: step {cell.unit_a * 1e6:.4f} uA, charge on OUTP {cell.charge_on_c * 1e15:+.3f} fC on, "
              f"{cell.charge_off_c * 1e15:+.3f} fC off; on OUTN {cell.charge_on_n_c * 1e15:+.3f} and "
              f"{cell.charge_off_n_c * 1e15:+.3f} fC", flush=True)
    spread = step.crossing_off_s - step.crossing_on_s
    print(f"every pair toggled together: gates cross {np.min(step.crossing_on_s) * 1e9:.4f} to "
          f"{np.max(step.crossing_on_s) * 1e9:.4f} ns after CLK on, {np.min(step.crossing_off_s) * 1e9:.4f} to "
          f"{np.max(step.crossing_off_s) * 1e9:.4f} ns off; off less on {np.mean(spread) * 1e12:+.2f} ps, "
          f"{np.std(spread, ddof=1) * 1e12:.2f} ps sigma over the pairs", flush=True)
    if step.group is not None:
        group = step.group
        print(f"{GROUP_NAME} together: step {group.unit_a * 1e6:.3f} uA, charge on OUTP "
              f"{group.charge_on_c * 1e15:+.3f} fC on, {group.charge_off_c * 1e15:+.3f} fC off; on OUTN "
              f"{group.charge_on_n_c * 1e15:+.3f} and {group.charge_off_n_c * 1e15:+.3f} fC", flush=True)
    if step.tail is not None:
        tail = step.tail
        print(f"isolation tail: {tail.charge_c * 1e15:.4f} fC / (t - {tail.start_s * 1e9:.3f} ns) a unit, "
              f"{tail.current(PRODUCT.period_s - LEVEL_GUARD) * 1e9:.2f} nA at the end of its period", flush=True)


def report_rtz(step, terms, spread):
    """Print the RTZ charges of unit 0 and the binary cells, their data-phase errors and the floors."""
    for name, cell in [("unit 0", step.unit)] + [(f"bit {bit}", cell) for bit, cell in enumerate(step.binary)]:
        print(f"RTZ {name}: step {cell.unit_a * 1e6:.4f} uA, both outputs {cell.common_a * 1e6:+.3f} uA together; "
              f"start {cell.start_c * 1e15:+.3f} fC, return {cell.return_p_c * 1e15:+.3f} fC on OUTP and "
              f"{cell.return_n_c * 1e15:+.3f} fC on OUTN", flush=True)
    print("RTZ binary data-phase charge beyond each cell's current share: " + ", ".join(
        f"bit {bit} {error:+.4f} LSB" for bit, error in enumerate(binary_rtz_errors(step))), flush=True)
    print(f"RTZ floors {terms.floor_p_c * 1e15:.2f} fC on OUTP and {terms.floor_n_c * 1e15:.2f} fC on OUTN; "
          f"OUTP less OUTN spreads by {spread * 1e15:.2f} fC over the deck's periods", flush=True)


def main():
    try:
        env = environment()

        # Run the deck
        step = run_step(env)
        report(step)
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    unit = step.unit
    print(f"delay_rise_ns = {unit.delay_rise_s * 1e9:.5g}")
    print(f"delay_fall_ns = {unit.delay_fall_s * 1e9:.5g}")
    print(f"glitch_on_fc = {unit.glitch_on_c * 1e15:.5g}")
    print(f"glitch_off_fc = {unit.glitch_off_c * 1e15:.5g}")
    print(f"residue_fc = {unit.residue_c * 1e15:.5g}")
    print(f"unit_step_ua = {unit.unit_a * 1e6:.5g}")
    print(f"crossing_sigma_ps = {np.std(step.crossing_off_s - step.crossing_on_s, ddof=1) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
