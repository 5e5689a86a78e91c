"""Agreement bench: the model's full scale against the transistors"""

import sys

from maitrim import blocks, measure, model
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, environment

FULL_SCALE = model.CODES - 1
DECK = ROOT / "benches/fullscale.sp"

# Settled window, two whole clock periods from 30 ns after the code reached the switches
WINDOW_END_S = 170e-9
WINDOW_S = 40e-9


def model_full_scale(cells, curve, leakage_a):
    """OUTP and OUTN currents at code 1023 from the block runs."""
    units_on, binary_on = model.selections([FULL_SCALE])
    outp, outn = model.Dac(cells, curve, leakage_a).currents(units_on, binary_on)
    return float(outp[0]), float(outn[0])


def main():
    try:
        env = environment()

        # Build the model from its block runs at this corner
        points, cells = blocks.run_cells(env)
        curve = blocks.run_output_curve(env)
        leakage = points[model.ALL_OFF]["outp"]
        outp_model, outn_model = model_full_scale(cells, curve, leakage)
        print(f"model at code {FULL_SCALE}, trim code 16: OUTP {outp_model * 1e6:.3f} uA, "
              f"OUTN {outn_model * 1e6:.4f} uA, OUTP at {curve.supply_v - curve.load_p_ohm * outp_model:.4f} V",
              flush=True)

        # Run the whole DAC with the same trim code, loads and corner
        print(f"full-DAC deck: code {FULL_SCALE} from the first clock, trim code 16", flush=True)
        record = env["folder"] / "fullscale.txt"
        record.unlink(missing_ok=True)
        blocks.timed_run("fullscale", "* Maitrim full scale", DECK, env)
        data = measure.read_columns(record, ["i(vsensep)", "i(vsensen)"])
        outp = measure.settled_value(data["time"], data["i(vsensep)"], WINDOW_END_S, WINDOW_S)
        outn = measure.settled_value(data["time"], data["i(vsensen)"], WINDOW_END_S, WINDOW_S)
        print(f"transistors at code {FULL_SCALE}: OUTP {outp * 1e6:.3f} uA, OUTN {outn * 1e6:.4f} uA, "
              f"mean of {WINDOW_END_S * 1e9 - WINDOW_S * 1e9:.0f} to {WINDOW_END_S * 1e9:.0f} ns", flush=True)
        if not outp > 0.5 * outp_model:
            raise MeasureError(f"the DAC gives {outp * 1e6:.3f} uA at code {FULL_SCALE}; the code did not arrive")
    except (MeasureError, ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    error = (outp_model / outp - 1) * 100
    print(f"fs_error_pct = {abs(error):.5g}")
    print(f"fs_error_signed_pct = {error:.5g}")
    print(f"fs_model_ua = {outp_model * 1e6:.6g}")
    print(f"fs_transistor_ua = {outp * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
