"""Figures from the DAC bench records"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maitrim import measure, stimulus, trim
from maitrim.measure import MeasureError
from maitrim.product import MAITRIM

PERIOD = MAITRIM.period_s
FIRST_RISE = 50e-9
RESET_RELEASE = 30e-9
LATENCY = 2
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
    codes = np.array(stimulus.ramp_codes() + stimulus.sine_codes(), float)
    readp = np.array([settled_sample(time, outp, n) for n in range(len(codes))])
    readn = np.array([settled_sample(time, outn, n) for n in range(len(codes))])

    # Ideal code against both outputs
    error = max(measure.error_lsb(readp, codes * measure.LSB), measure.error_lsb(readn, (ARRAY_UA - codes) * measure.LSB))
    fit = max(measure.fit_error_lsb(codes, readp), measure.fit_error_lsb(codes, readn))
    reset = measure.settled_value(time, outp, RESET_RELEASE - 2e-9)
    return {
        "error_lsb": error,
        "fit_error_lsb": fit,
        "reset_outp_ua": reset * 1e6,
        "fs_outp_ua": readp[codes == 1023].mean() * 1e6,
    }


def step_figures(folder):
    snodes = [f"v(xh.xdac.xarray.s{i})" for i in range(32)] + [f"v(xh.xdac.xarray.sb{i})" for i in range(5)]
    outputs = ["v(outp)", "v(outn)"]
    data = measure.read_columns(Path(folder) / "step.txt",
                                ["i(vsensep)", "i(vsensen)", "v(clk)", "v(avdd)"] + outputs + snodes)
    time = data["time"]
    level = 0.5 * float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    edges = measure.falling_edges(time, data["v(clk)"], level)
    codes = stimulus.step_codes()

    # Step settling, worst of both outputs
    major, full = [], []
    for index in range(1, len(codes)):
        nominal = switch_edge(index)
        near = edges[np.abs(edges - nominal) < PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"no single CLK falling edge near {nominal:.3e} s")
        end = near[0] + PERIOD - 0.2e-9
        worst = max(measure.settle_time(time, data[name], near[0], end, BAND_A) for name in ("i(vsensep)", "i(vsensen)"))
        pair = {codes[index - 1], codes[index]}
        if pair == {511, 512}:
            major.append(worst)
        elif pair == {0, 1023}:
            full.append(worst)
    if not major or not full:
        raise MeasureError("the step record holds no major-carry or no full-scale step")

    # Lowest cascode drain once the codes run
    running = time > switch_edge(0) - PERIOD / 2
    s_min = min(float(np.min(data[name][running])) for name in snodes)

    # Highest output above the analog supply, which the switches' gate swing lifts
    peak = max(float(np.max(data[name][running] - data["v(avdd)"][running])) for name in outputs)
    return {"settle_ns": max(major) * 1e9, "settle_full_ns": max(full) * 1e9, "s_min_v": s_min, "peak_mv": peak * 1e3}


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
