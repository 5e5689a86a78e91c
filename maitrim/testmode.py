"""Test-mode bench: trim search, then each unit alone"""

import sys

import numpy as np

from maitrim import measure, post, stimulus, trim
from maitrim.measure import MeasureError
from maitrim.ngspice import ROOT, SimulationError, environment, deck_body, run

HOLD = 1


def unit_currents(folder):
    data = measure.read_columns(folder / "testmode.txt", ["i(vsensep)"])
    words = stimulus.testmode_words(HOLD)
    first = 2
    indices = [first + unit * HOLD + HOLD - 1 for unit in range(32)]
    for unit, index in enumerate(indices):
        if words[index] != stimulus.word(0, test_en=1, test_sel=unit):
            raise MeasureError(f"word {index} does not select unit {unit}")
    return np.array([post.settled_sample(data["time"], data["i(vsensep)"], index) for index in indices])


def main():
    try:
        env = environment()

        # Find the trim code as the tester does
        print("trim search", flush=True)
        run("trim", "* Maitrim trim search", deck_body(ROOT / "benches/trim.sp"), env)
        true, tester, load = post.trim_table(env["folder"])
        code, readings = trim.choose_code(lambda k: tester[k])
        print(f"load {load:.2f} ohm, trim code {code} after {len(readings)} readings, "
              f"full scale {true[code] * 1e6:.2f} uA", flush=True)

        # Select each unit at that code
        print("test mode", flush=True)
        body = deck_body(ROOT / "benches/testmode.sp", {".param trim_code=16": f".param trim_code={code}"})
        run("testmode", "* Maitrim test mode", body, env)
        units = unit_currents(env["folder"])
    except (MeasureError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    for value in units:
        print(f"unit_lsb = {value / measure.LSB:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
