"""Cell step response"""

import math
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np

from maitrim import measure
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, deck_body, environment, run

DECK = ROOT / "benches/cell_step.sp"
RECORD = "cell_step.txt"
OUTP, OUTN, CLOCK = "i(vsensep)", "i(vsensen)", "v(clk)"

# Unit 0 turns on at the CLK falling edge near 20 ns and off at the one near 60 ns
PERIOD = 20e-9
ON_EDGE = 20e-9
OFF_EDGE = 60e-9
EDGE_SEARCH = 2e-9

# Settled levels are means over 1 ns that ends 0.2 ns before the next edge, as in the DAC benches
LEVEL_WINDOW = 1e-9
LEVEL_GUARD = 0.2e-9

# Checks
UNIT_NOMINAL_A = 32e-6
UNIT_RANGE = 0.25
SETTLE_BAND_A = 1.023e-6
REPEAT_TOLERANCE_A = 0.1e-6
BALANCE_TOLERANCE = 0.02

# Single-pole fit on the settling tail, down to this share of the step
FIT_FLOOR = 0.005
FIT_POINTS = 4

# An approach without overshoot is fitted down to 5% only, because an overshoot or
# undershoot under 1% bends its log well before the 0.5% floor
APPROACH_FLOOR = 0.05


@dataclass
class Response:
    """Step of unit 0 through its latch driver; currents in A, times in s, charges in C."""

    unit_a: float
    outp_off_a: float
    outp_on_a: float
    delay_rise_s: float
    delay_fall_s: float
    tau_rise_s: float
    tau_fall_s: float
    charge_on_c: float
    charge_off_c: float
    charge_on_n_c: float
    charge_off_n_c: float
    glitch_on_c: float
    glitch_off_c: float


def late_time(delay, tau):
    """Charge deficit of a single-pole step over its current: its start, tau ln 2 before 50%, plus tau."""
    return delay + tau * (1 - math.log(2))


def falling_edge(time_s, clock, near):
    """The 50% point of the CLK falling edge closest to a nominal time."""
    half = (np.max(clock) + np.min(clock)) / 2
    above = clock >= half
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    times = [time_s[k] + (half - clock[k]) * (time_s[k + 1] - time_s[k]) / (clock[k + 1] - clock[k])
             for k in crossings]
    times = [edge for edge in times if abs(edge - near) <= EDGE_SEARCH]
    if len(times) != 1:
        raise ModelError(f"{len(times)} CLK falling edges within {EDGE_SEARCH * 1e9:g} ns of "
                         f"{near * 1e9:g} ns, where one is expected")
    return times[0]


def integral(time_s, value, start, stop):
    """Trapezoidal integral of a record between two times, with the ends interpolated."""
    inside = (time_s > start) & (time_s < stop)
    times = np.concatenate(([start], time_s[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_s, value)], value[inside], [np.interp(stop, time_s, value)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def level(time_s, value, end):
    return measure.settled_value(time_s, value, end - LEVEL_GUARD, LEVEL_WINDOW)


def step_timing(time_s, current, edge, start, final, name):
    """Delay to the 50% point and the single-pole time constant of one step."""
    remaining = (final - current) / (final - start)

    # Find the last 50% crossing within one period of the edge
    window = np.nonzero((time_s >= edge) & (time_s <= edge + PERIOD))[0]
    crossed = np.nonzero((remaining[window[:-1]] > 0.5) & (remaining[window[1:]] <= 0.5))[0]
    if crossed.size == 0:
        raise ModelError(f"{name}: no step through its 50% point within one period of the edge at "
                         f"{edge * 1e9:.3f} ns")
    k = window[crossed[-1] + 1]
    fraction = (remaining[k - 1] - 0.5) / (remaining[k - 1] - remaining[k])
    half_time = time_s[k - 1] + fraction * (time_s[k] - time_s[k - 1])
    window = window[window >= k]

    # Fit the tail of an overshoot, or else the approach from the 50% point
    times, errors, peak = overshoot_tail(time_s, remaining, window)
    if peak < 2 * FIT_FLOOR:
        times, errors = approach(time_s, remaining, window, half_time)
    if times.size < FIT_POINTS:
        raise ModelError(f"{name}: {times.size} points on the settling tail, too few for a time constant")
    slope = np.polyfit(times - half_time, np.log(errors), 1)[0]
    if not slope < 0:
        raise ModelError(f"{name}: the step does not decay after its 50% point")
    return half_time - edge, -1 / slope


def overshoot_tail(time_s, remaining, window):
    """Points from half the overshoot peak down to the floor, and the peak, 0 without an overshoot."""
    overshoot = window[remaining[window] < 0]
    if overshoot.size == 0:
        return np.array([]), np.array([]), 0.0
    tail = window[window >= overshoot[0]]
    tail = tail[np.argmax(np.abs(remaining[tail])):]
    peak = float(abs(remaining[tail[0]]))
    tail = tail[: first_false(np.abs(remaining[tail]) >= FIT_FLOOR)]
    tail = tail[np.abs(remaining[tail]) <= peak / 2]
    return time_s[tail], np.abs(remaining[tail]), peak


def approach(time_s, remaining, window, half_time):
    """Points from the 50% point down to 5% of the step."""
    tail = window[: first_false(remaining[window] >= APPROACH_FLOOR)]
    return np.concatenate(([half_time], time_s[tail])), np.concatenate(([0.5], remaining[tail]))


def first_false(flags):
    """Index of the first false flag, or the length when every flag is true."""
    false = np.nonzero(~np.asarray(flags, bool))[0]
    return int(false[0]) if false.size else len(flags)


def read_response(path):
    """Read the cell step record and derive the settling and glitch terms of unit 0."""
    try:
        data = measure.read_columns(path, [OUTP, OUTN, CLOCK])
        for name, values in data.items():
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{path}: {name} holds a value that is not a number")
        time_s, outp, outn = data["time"], data[OUTP], data[OUTN]
        if time_s[-1] < OFF_EDGE + 2 * PERIOD - LEVEL_GUARD:
            raise ModelError(f"{path}: the record ends at {time_s[-1] * 1e9:.3f} ns, before the last level")

        # Locate the switching edges
        on_edge = falling_edge(time_s, data[CLOCK], ON_EDGE)
        off_edge = falling_edge(time_s, data[CLOCK], OFF_EDGE)

        # Read the settled levels
        before_p, before_n = level(time_s, outp, on_edge), level(time_s, outn, on_edge)
        on_p, on_n = level(time_s, outp, off_edge), level(time_s, outn, off_edge)
        end = off_edge + 2 * PERIOD
        off_p, off_n = level(time_s, outp, end), level(time_s, outn, end)
    except MeasureError as error:
        raise ModelError(str(error)) from None

    # Check the step against the unit
    unit = on_p - off_p
    if abs(unit / UNIT_NOMINAL_A - 1) > UNIT_RANGE:
        raise ModelError(f"OUTP steps by {unit * 1e6:.3f} uA, more than {UNIT_RANGE:.0%} from "
                         f"{UNIT_NOMINAL_A * 1e6:.0f} uA")
    if abs((off_n - on_n) / unit - 1) > BALANCE_TOLERANCE:
        raise ModelError(f"OUTN steps by {(on_n - off_n) * 1e6:.3f} uA against {unit * 1e6:.3f} uA on OUTP")
    for name, first, last in (("OUTP", before_p, off_p), ("OUTN", before_n, off_n)):
        if abs(first - last) > REPEAT_TOLERANCE_A:
            raise ModelError(f"{name} reads {first * 1e6:.4f} uA before the step and {last * 1e6:.4f} uA "
                             f"after it, with unit 0 off both times")

    # Check settling within one period
    for name, current, edge, final in (("OUTP on", outp, on_edge, on_p), ("OUTP off", outp, off_edge, off_p),
                                       ("OUTN on", outn, on_edge, on_n), ("OUTN off", outn, off_edge, off_n)):
        try:
            late = level(time_s, current, edge + PERIOD)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        if abs(late - final) > SETTLE_BAND_A:
            raise ModelError(f"{name}: {abs(late - final) * 1e6:.3f} uA from its final value one period "
                             f"after the edge, outside {SETTLE_BAND_A * 1e6:.3f} uA")

    # Time the steps
    delay_rise, tau_rise = step_timing(time_s, outp, on_edge, off_p, on_p, "OUTP turn-on")
    delay_fall, tau_fall = step_timing(time_s, outp, off_edge, on_p, off_p, "OUTP turn-off")

    # Integrate the charge of each toggle
    charge_on = integral(time_s, outp - on_p, on_edge, on_edge + PERIOD)
    charge_off = integral(time_s, outp - off_p, off_edge, off_edge + PERIOD)
    charge_on_n = integral(time_s, outn - on_n, on_edge, on_edge + PERIOD)
    charge_off_n = integral(time_s, outn - off_n, off_edge, off_edge + PERIOD)

    # Take the linear part off, a single pole that reaches 50% at the delay
    glitch_on = charge_on + unit * late_time(delay_rise, tau_rise)
    glitch_off = charge_off - unit * late_time(delay_fall, tau_fall)

    response = Response(unit, off_p, on_p, delay_rise, delay_fall, tau_rise, tau_fall,
                        charge_on, charge_off, charge_on_n, charge_off_n, glitch_on, glitch_off)
    if not all(math.isfinite(value) for value in vars(response).values()):
        raise ModelError(f"{path}: a step figure is not a number")
    return response


def run_step(env):
    """Run the cell step deck in the signoff run folder and read its record."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RECORD).unlink(missing_ok=True)
    run("cell_step", "* Maitrim cell step", deck_body(DECK), env)
    if not (folder / RECORD).is_file():
        raise SimulationError(f"{folder / RECORD}: ngspice left no record")
    return read_response(folder / RECORD)


def main():
    try:
        env = environment()

        # Run the deck
        print("cell step deck: unit 0 through its latch driver, units 1 to 15 on OUTP, trim code 16", flush=True)
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        response = run_step(env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"ngspice took {cpu:.1f} s of CPU, {time.monotonic() - start:.1f} s in all", flush=True)

        # Report the step
        print(f"OUTP {response.outp_off_a * 1e6:.3f} uA with unit 0 off, {response.outp_on_a * 1e6:.3f} uA on",
              flush=True)
        print(f"charge on OUTP {response.charge_on_c * 1e15:+.3f} fC at turn-on, "
              f"{response.charge_off_c * 1e15:+.3f} fC at turn-off", flush=True)
        print(f"charge on OUTN {response.charge_on_n_c * 1e15:+.3f} fC at turn-on, "
              f"{response.charge_off_n_c * 1e15:+.3f} fC at turn-off", flush=True)
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"settle_tau_rise_ns = {response.tau_rise_s * 1e9:.5g}")
    print(f"settle_tau_fall_ns = {response.tau_fall_s * 1e9:.5g}")
    print(f"delay_rise_ns = {response.delay_rise_s * 1e9:.5g}")
    print(f"delay_fall_ns = {response.delay_fall_s * 1e9:.5g}")
    print(f"glitch_on_fc = {response.glitch_on_c * 1e15:.5g}")
    print(f"glitch_off_fc = {response.glitch_off_c * 1e15:.5g}")
    print(f"unit_step_ua = {response.unit_a * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
