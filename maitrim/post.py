"""Figures from the DAC bench records"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maitrim import measure, stimulus, trim
from maitrim.measure import MeasureError
from maitrim.product import MAITRIM

PERIOD = stimulus.PERIOD
FIRST_RISE = stimulus.FIRST_RISE
RESET_RELEASE = 30e-9
LATENCY = stimulus.LATENCY
ARRAY_UA = MAITRIM.array_a / MAITRIM.lsb_a
FULL_SCALE_A = trim.FULL_SCALE_A
BAND_A = 1.023e-6


def switch_edge(index):
    """Nominal CLK falling edge that moves the switches for player word index."""
    return FIRST_RISE + (index + LATENCY) * PERIOD + PERIOD / 2


def settled_sample(time, value, index):
    """Output for player word index, read just before the next switching edge."""
    return measure.settled_value(time, value, switch_edge(index + 1) - 0.2e-9)


def function_figures(folder):
    data = measure.read_columns(Path(folder) / "function.txt", ["i(vsensep)", "i(vsensen)"])
    time, outp, outn = data["time"], data["i(vsensep)"], data["i(vsensen)"]
    nrz = np.array(stimulus.function_codes(), float)
    rtz = np.array(stimulus.rtz_function_codes(), float)
    readp = np.array([settled_sample(time, outp, n) for n in range(len(nrz) + len(rtz))])
    readn = np.array([settled_sample(time, outn, n) for n in range(len(nrz) + len(rtz))])

    # Ideal code and own line, each mode apart
    figures = {}
    for prefix, codes, part in (("", nrz, slice(0, len(nrz))), ("rtz_", rtz, slice(len(nrz), None))):
        p, n = readp[part], readn[part]
        figures[prefix + "error_lsb"] = max(measure.error_lsb(p, codes * measure.LSB),
                                            measure.error_lsb(n, (ARRAY_UA - codes) * measure.LSB))
        figures[prefix + "fit_error_lsb"] = max(measure.fit_error_lsb(codes, p), measure.fit_error_lsb(codes, n))

    # Isolation tail: both outputs together against their sum before the first code moves
    # a switch, which the operating point leaves without a tail
    before = measure.settled_value(time, outp + outn, switch_edge(0) - 2e-9)
    tail = readp[:len(nrz)] + readn[:len(nrz)] - before
    figures["tail_ua"] = float(np.max(tail)) * 1e6
    figures["tail_period"] = int(np.argmax(tail))
    figures["reset_outp_ua"] = measure.settled_value(time, outp, RESET_RELEASE - 2e-9) * 1e6
    figures["fs_outp_ua"] = readp[:len(nrz)][nrz == 1023].mean() * 1e6
    figures["rtz_fs_outp_ua"] = readp[len(nrz):][rtz == 1023].mean() * 1e6
    return figures


def gate_edges(time, gates, start, stop, least):
    """First departure and last arrival of the gates that toggle between start and stop.

    A gate departs once it has moved 10% of its swing and arrives once it stays within 10%
    of its final level. Gates that move less than least are left out; (None, None) when
    none toggles.
    """
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    departs, arrivals = [], []
    for value in gates:
        span = value[inside]
        swing = span[-1] - span[0]
        if abs(swing) < least:
            continue
        progress = (span - span[0]) / swing
        departs.append(window[np.nonzero(progress > 0.1)[0][0]])
        arrivals.append(window[np.nonzero(progress < 0.9)[0][-1] + 1])
    if not departs:
        return None, None
    return min(departs), max(arrivals)


def crossing(time, value, level, start, stop, rising):
    """First time in a window at which a record crosses a level in one direction, interpolated."""
    inside = (time >= start) & (time <= stop)
    times = measure.level_crossings(time[inside], value[inside], level, rising)
    if times.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} "
                           f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(times[0])


def step_figures(folder):
    snodes = [f"v(xh.xdac.xarray.s{i})" for i in range(32)] + [f"v(xh.xdac.xarray.sb{i})" for i in range(5)]
    gates = ([f"v(xh.xdac.g{side}{i})" for i in range(32) for side in "pn"]
             + [f"v(xh.xdac.g{side}b{i})" for i in range(5) for side in "pn"])
    outputs = ["v(outp)", "v(outn)"]
    data = measure.read_columns(Path(folder) / "step.txt", ["i(vsensep)", "i(vsensen)", "v(clk)", "v(avdd)",
                                                            "v(xh.xdac.iso)", "v(xh.xdac.rz)"] + outputs + snodes + gates)
    time = data["time"]
    level = 0.5 * float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    edges = measure.falling_edges(time, data["v(clk)"], level)
    avdd = float(np.median(data["v(avdd)"]))
    iso = data["v(xh.xdac.iso)"]
    nrz, rtz = stimulus.step_codes(), stimulus.rtz_step_codes()
    codes = nrz + rtz
    figures = {}

    # NRZ step settling, worst of both outputs, from the CLK falling edge
    major, full = [], []
    for index in range(1, len(nrz)):
        edge = measure.edge_near(edges, switch_edge(index), PERIOD / 4)
        end = edge + PERIOD - 0.2e-9
        worst = max(measure.settle_time(time, data[name], edge, end, BAND_A) for name in ("i(vsensep)", "i(vsensen)"))
        pair = {codes[index - 1], codes[index]}
        if pair == {511, 512}:
            major.append(worst)
        elif pair == {0, 1023}:
            full.append(worst)
    if not major or not full:
        raise MeasureError("the step record holds no major-carry or no full-scale step")
    figures["settle_ns"] = max(major) * 1e9
    figures["settle_full_ns"] = max(full) * 1e9

    # RTZ data phases: settling from the end of ISO's rise, read at the far end of its line
    settle, margin_fall, margin_rise, fall, climb = [], [], [], [], []
    for index in range(len(nrz), len(codes)):
        edge = measure.edge_near(edges, switch_edge(index), PERIOD / 4)
        rise = edge + PERIOD / 2
        iso_up = crossing(time, iso, 0.9 * avdd, rise, edge + PERIOD, True)
        end = edge + PERIOD - 0.2e-9
        settle.append(max(measure.settle_time(time, data[name], iso_up, end, BAND_A)
                          for name in ("i(vsensep)", "i(vsensen)")))

        # Margin: ISO below half of AVDD before the first switch gate leaves its level, and
        # not yet 10% up when the last has arrived
        first, last = gate_edges(time, [data[name] for name in gates], edge - 1e-9, rise, 0.5 * avdd)
        if first is None:
            continue
        iso_cut = crossing(time, iso, 0.5 * avdd, edge - 1e-9, rise, False)
        iso_back = crossing(time, iso, 0.1 * avdd, iso_cut, edge + PERIOD, True)
        margin_fall.append(first - iso_cut)
        margin_rise.append(iso_back - last)
        fall.append(crossing(time, iso, 0.1 * avdd, edge - 1e-9, rise, False)
                    - crossing(time, iso, 0.9 * avdd, edge - 1e-9, rise, False))
        climb.append(iso_up - iso_back)
    if not margin_fall:
        raise MeasureError("no switch gate moves in the RTZ part of the step record")
    figures["rtz_settle_ns"] = max(settle) * 1e9
    figures["rtz_margin_ns"] = min(margin_fall + margin_rise) * 1e9
    figures["rtz_margin_fall_ns"] = min(margin_fall) * 1e9
    figures["rtz_margin_rise_ns"] = min(margin_rise) * 1e9
    figures["iso_fall_ns"] = max(fall) * 1e9
    figures["iso_rise_ns"] = max(climb) * 1e9

    # Lowest cascode drain once the codes run
    running = time > switch_edge(0) - PERIOD / 2
    figures["s_min_v"] = min(float(np.min(data[name][running])) for name in snodes)

    # Highest output above the analog supply, each mode and both
    mode_change = switch_edge(len(nrz)) - PERIOD / 2
    for key, part in (("peak_nrz_mv", running & (time < mode_change)), ("peak_rtz_mv", time >= mode_change)):
        figures[key] = max(float(np.max(data[name][part] - data["v(avdd)"][part])) for name in outputs) * 1e3
    figures["peak_mv"] = max(figures["peak_nrz_mv"], figures["peak_rtz_mv"])
    return figures


def trim_table(folder):
    """True and tester's full-scale currents at each trim code, with the load the tester measured."""
    load = measure.read_print_table(Path(folder) / "load.txt", ["load"], 2)["load"]
    table = measure.read_print_table(Path(folder) / "trim.txt", ["current", "voltage"], trim.CODES)
    idle, loaded = load
    resistance = trim.load_ohm(idle, loaded)
    return table["current"], (idle - table["voltage"]) / resistance, resistance


def trim_figures(folder):
    true, tester, load = trim_table(folder)
    chosen, readings = trim.choose_code(lambda code: tester[code])
    low, high = measure.correctable_range(true, trim.MIDDLE)
    return {
        "fs_trimmed_error_pct": (true[chosen] / FULL_SCALE_A - 1) * 100,
        "fs_untrimmed_error_pct": (true[trim.MIDDLE] / FULL_SCALE_A - 1) * 100,
        "correctable_low_pct": low * 100,
        "correctable_high_pct": high * 100,
        "trim_code": chosen,
        "trim_readings": len(readings),
        "load_ohm": load,
        "gain_low": true[0] / true[trim.MIDDLE],
        "gain_high": true[31] / true[trim.MIDDLE],
    }


BENCHES = {"function": function_figures, "step": step_figures, "trim": trim_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its record")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is unset")
    print(f"reading the {args.bench} record in {args.folder}")
    try:
        figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
