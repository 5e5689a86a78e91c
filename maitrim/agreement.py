"""Agreement bench: the model's full scale against the transistors"""

import sys

import numpy as np

from maitrim import blocks, measure, model, post, records, stimulus
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, environment
from maitrim.product import MAITRIM as PRODUCT

FULL_SCALE = PRODUCT.full_code
DECK = ROOT / "benches/agreement.sp"
RECORD = "agreement.txt"

# Full scale over two whole clock periods, from 30 ns after the code reached the switches
WINDOW_END_S = 170e-9
WINDOW_S = 40e-9


def model_currents(cells, curve, leakage_a, codes):
    """OUTP and OUTN currents of a code sequence with RTC off, from the block runs."""
    units_on, binary_on = model.selections(codes)
    return model.Dac(cells, curve, leakage_a).currents(units_on, binary_on)


def transistor_readings(folder):
    """OUTP at full scale, and OUTP settled at the end of each word of the sequence."""
    data = measure.read_columns(folder / RECORD, ["i(vsensep)", "i(vsensen)"])
    time, outp = data["time"], data["i(vsensep)"]
    full_scale = measure.settled_value(time, outp, WINDOW_END_S, WINDOW_S)
    settled = np.array([post.settled_sample(time, outp, index) for index in range(len(stimulus.agreement_codes()))])
    return full_scale, settled


def main():
    try:
        env = environment()
        codes = np.array(stimulus.agreement_codes())

        # Build the model from its block runs at this corner
        points, cells = blocks.run_cells(env)
        curve = blocks.run_output_curve(env)
        leakage = points[records.ALL_OFF]["outp"]
        outp_model, outn_model = model_currents(cells, curve, leakage, codes)
        print(f"model at code {FULL_SCALE}, trim code 16: OUTP {outp_model[0] * 1e6:.3f} uA, "
              f"OUTN {outn_model[0] * 1e6:.4f} uA, OUTP at {curve.supply_v - curve.load_p_ohm * outp_model[0]:.4f} V",
              flush=True)

        # Run the whole DAC with the same trim code, loads and corner
        print(f"full-DAC deck: code {FULL_SCALE}, then codes {', '.join(str(code) for code in codes[4::2])}, "
              f"RTC off, trim code 16", flush=True)
        (env["folder"] / RECORD).unlink(missing_ok=True)
        blocks.timed_run("agreement", "* Maitrim agreement", DECK, env)
        outp, settled = transistor_readings(env["folder"])
        print(f"transistors at code {FULL_SCALE}: OUTP {outp * 1e6:.3f} uA, mean of "
              f"{(WINDOW_END_S - WINDOW_S) * 1e9:.0f} to {WINDOW_END_S * 1e9:.0f} ns", flush=True)
        if not outp > 0.5 * outp_model[0]:
            raise MeasureError(f"the DAC gives {outp * 1e6:.3f} uA at code {FULL_SCALE}; the code did not arrive")

        # Compare the other codes, where the binary weights and the unit order show
        print("code  model uA    transistors uA  difference LSB", flush=True)
        differences = (outp_model - settled) / measure.LSB
        for index in range(3, len(codes), stimulus.AGREEMENT_HOLD):
            print(f"{codes[index]:4d}  {outp_model[index] * 1e6:10.3f}  {settled[index] * 1e6:14.3f}  "
                  f"{differences[index]:+14.4f}", flush=True)
    except (MeasureError, ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    error = (outp_model[0] / outp - 1) * 100
    print(f"fs_error_pct = {abs(error):.5g}")
    print(f"fs_error_signed_pct = {error:.5g}")
    print(f"fs_model_ua = {outp_model[0] * 1e6:.6g}")
    print(f"fs_transistor_ua = {outp * 1e6:.6g}")
    print(f"code_error_lsb = {np.max(np.abs(differences[3::stimulus.AGREEMENT_HOLD])):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
