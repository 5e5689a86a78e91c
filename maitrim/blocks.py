"""Block runs that the model takes its parameters from"""

import resource
import time

import numpy as np

from maitrim import records
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, deck_body, run, run_solved
from maitrim.product import MAITRIM as PRODUCT

MISMATCH_DECK = ROOT / "benches/mismatch.sp"
CURVE_DECK = ROOT / "benches/output_curve.sp"
MISMATCH_RECORD = "mismatch.txt"

# Checks on every mismatch reading
REPEAT_TOLERANCE = 1e-6
BALANCE_TOLERANCE = 1e-5
UNIT_RANGE = 0.25


def timed_run(name, title, deck, env, replace=None, retry=False):
    """Run one deck and report its CPU time. With retry, a failed KLU run is run again with SPARSE."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    if retry:
        run_solved(name, title, deck_body(deck, replace), env)
    else:
        run(name, title, deck_body(deck, replace), env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{name}: ngspice took {cpu:.1f} s of CPU, {time.monotonic() - start:.1f} s in all", flush=True)


def run_cells(env):
    """Each cell's current from the mismatch deck, checked; returns the record's points and the cells."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MISMATCH_RECORD).unlink(missing_ok=True)
    print(f"mismatch deck: {PRODUCT.units} units and {PRODUCT.binary_bits} binary cells alone on OUTP, "
          f"trim code 16", flush=True)
    timed_run("mismatch", "* Maitrim mismatch", MISMATCH_DECK, env)

    # Read the cell currents
    points = records.read_record(folder / MISMATCH_RECORD)
    cells = records.cells_from_record(points)
    off, repeat = points[records.ALL_OFF], points.get("repeat")
    if repeat is None or "raised" not in points:
        raise ModelError(f"{folder / MISMATCH_RECORD}: no repeat or raised point")
    print(f"every cell on OUTN: {off['outn'] * 1e6:.3f} uA, OUTP {off['outp'] * 1e9:.4f} nA, "
          f"VBN {off['bias']:.5f} V", flush=True)

    # Check the readings against the design
    drift = abs(repeat["outn"] / off["outn"] - 1)
    print(f"repeated reading differs by {drift:.2e} of full scale", flush=True)
    if drift > REPEAT_TOLERANCE:
        raise ModelError(f"the repeated reading moved by {drift:.2e}; the mismatch changed within the run")
    balance = records.current_balance(points)
    print(f"OUTP plus OUTN within {balance:.2e} of full scale at every point", flush=True)
    if balance > BALANCE_TOLERANCE:
        raise ModelError(f"OUTP plus OUTN strays by {balance:.2e} of full scale at a point; "
                         f"the operating point was not solved")
    stray = np.abs(cells.units / PRODUCT.unit_a - 1)
    if np.any(stray > UNIT_RANGE):
        worst = int(np.argmax(stray))
        raise ModelError(f"unit {worst} carries {cells.units[worst] * 1e6:.3f} uA, "
                         f"more than {UNIT_RANGE:.0%} from {PRODUCT.unit_a * 1e6:.0f} uA")
    return points, cells


def run_output_curve(env):
    """The units' and binary cells' current against the OUTP voltage, through the loads."""
    folder = env["folder"]
    for group in ("units", "binary"):
        (folder / f"curve_{group}.txt").unlink(missing_ok=True)
    print("output curve deck: OUTP swept through its load, units and binary cells in turn", flush=True)
    timed_run("output_curve", "* Maitrim output curve", CURVE_DECK, env)
    curve = records.read_output_curve(folder)

    # Report the conductance where full scale and one LSB sit
    full_scale_v = curve.supply_v - curve.load_p_ohm * 1023e-6
    conductance = curve.conductance("units", full_scale_v)
    current = float(curve.current("units", full_scale_v))
    print(f"loads {curve.load_p_ohm:.2f} and {curve.load_n_ohm:.2f} ohm; 32 units give {current * 1e6:.3f} uA "
          f"at {full_scale_v:.4f} V with {conductance * 1e9:.2f} nS, "
          f"{1 / conductance / 1e6:.1f} Mohm for the group", flush=True)
    if not conductance > 0:
        raise ModelError(f"the units' output conductance is {conductance:.3e} S, where a source's is positive")
    return curve
