"""Spectrum bench: the model's full-scale tone with RTC on and off, NRZ and RTZ"""

import os
import sys

import numpy as np

from maitrim import blocks, linearity, model, noise, records, response
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import SimulationError, environment
from maitrim.product import MAITRIM as PRODUCT

SAMPLE_RATE_HZ = 50e6
RECORD = 8192
RECORDS = 32
TONE_BIN = 627


def tone_codes(samples, tone_bin=TONE_BIN, record=RECORD):
    """Full-scale sine on the code grid, the tone bin's whole cycles in each record."""
    middle = (PRODUCT.codes - 1) / 2
    phase = 2 * np.pi * tone_bin * np.arange(samples) / record
    return np.clip(np.round(middle + middle * np.sin(phase)), 0, PRODUCT.codes - 1).astype(int)


def averaged_power(signal, record=RECORD):
    """Mean periodogram of consecutive records, rectangular window, bins 0 to record / 2."""
    signal = np.asarray(signal, float)
    if signal.ndim != 1 or signal.size < record or signal.size % record:
        raise ModelError(f"{signal.size} samples do not make whole records of {record}")
    if not np.all(np.isfinite(signal)):
        raise ModelError("the sampled output holds a value that is not a number")
    records = signal.reshape(-1, record)
    return np.mean(np.abs(np.fft.rfft(records, axis=1)) ** 2, axis=0)


def sfdr_db(power, tone_bin=TONE_BIN):
    """Tone over the largest other bin above DC, and that bin."""
    power = np.asarray(power, float)
    if not 0 < tone_bin < power.size - 1:
        raise ModelError(f"tone bin {tone_bin} is outside the spectrum's {power.size} bins")
    spurs = power.copy()
    spurs[0] = 0.0
    spurs[tone_bin] = 0.0
    spur = int(np.argmax(spurs))
    if not (power[tone_bin] > 0 and spurs[spur] > 0):
        raise ModelError("the spectrum has no tone or no floor to compare it with")
    return float(10 * np.log10(power[tone_bin] / spurs[spur])), spur


def spectra(dac, switching, noise_rms_a, seed, records=RECORDS, prefix=""):
    """Differential spectra with RTC on and with plain thermometer coding, on one noise seed.

    The switching terms set the mode (model.Switching for NRZ, model.ReturnToZero for RTZ), and
    prefix names the mode's results.
    """
    codes = tone_codes(records * RECORD)
    results = {}
    for name, rtc_on in (("rtc", True), ("thermometer", False)):
        rng = np.random.default_rng(seed)
        difference, outp = model.output_sequence(dac, codes, rtc_on, switching, noise_rms_a, rng)
        results[prefix + name] = (averaged_power(difference), averaged_power(outp))
    return results


def write_spectrum(path, results):
    """Save the averaged spectra in dBc for the plots."""
    columns, names = [np.arange(RECORD // 2 + 1) * SAMPLE_RATE_HZ / RECORD], ["frequency_hz"]
    for name, (difference, outp) in results.items():
        columns.append(10 * np.log10(difference / difference[TONE_BIN]))
        names.append(f"{name}_dbc")
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), fmt="%.6e")


def main():
    try:
        env = environment()
        seed = os.environ.get("SIGNOFF_SEED")
        if seed is None or not seed.strip().isdigit():
            raise ModelError(f"SIGNOFF_SEED is '{seed}', where the noise draw needs a whole number")
        seed = int(seed)

        # Run the blocks that the model takes its terms from, the cell step in both modes
        points, cells = blocks.run_cells(env)
        estimate = linearity.pelgrom_estimate(points)
        sigma = linearity.check_mismatch(cells, estimate)
        print(f"unit sigma {sigma * 100:.4f}%, Pelgrom estimate {estimate * 100:.4f}%", flush=True)
        curve = blocks.run_output_curve(env)
        step = response.run_step(env)
        rtz_step = response.read_rtz_response(response.run_deck(env, rtz=True))
        noise_estimate = noise.run_noise(env)
        dac = model.Dac(cells, curve, points[records.ALL_OFF]["outp"])
        switching = response.switching_from_step(step)
        rtz_terms, rtz_spread = response.rtz_from_step(rtz_step, dac)
        noise_rms = noise_estimate.model_rms_a()
        response.report(step)
        print(f"switching: units late by {np.min(switching.late_on_s[:PRODUCT.units]) * 1e9:.4f} to "
              f"{np.max(switching.late_on_s[:PRODUCT.units]) * 1e9:.4f} ns on and "
              f"{np.min(switching.late_off_s[:PRODUCT.units]) * 1e9:.4f} to "
              f"{np.max(switching.late_off_s[:PRODUCT.units]) * 1e9:.4f} ns off, unit glitch "
              f"{switching.glitch_on_p_c[0] * 1e15:+.3f} and {switching.glitch_off_p_c[0] * 1e15:+.3f} fC on OUTP",
              flush=True)
        print("switching: binary glitch on OUTP " + ", ".join(
            f"bit {bit} {switching.glitch_on_p_c[PRODUCT.units + bit] * 1e15:+.3f}/"
            f"{switching.glitch_off_p_c[PRODUCT.units + bit] * 1e15:+.3f} fC" for bit in range(PRODUCT.binary_bits)),
            flush=True)
        print(f"switching: a side off for more than a period draws at most {switching.tail.limit_c * 1e15:.3f} fC "
              f"a unit, what the first turn-on onto OUTP after the operating point returns beyond one after a "
              f"period off", flush=True)
        response.report_rtz(rtz_step, rtz_terms, rtz_spread)
        binary_error = max(abs(error) for error in response.binary_rtz_errors(rtz_step))
        print(f"noise: {noise_rms * 1e9:.2f} nA rms of differential current from {SAMPLE_RATE_HZ / RECORD:.0f} Hz "
              f"to {SAMPLE_RATE_HZ / 2e6:.0f} MHz, an estimate from .noise of the held circuit "
              f"(ngspice has no periodic noise analysis)", flush=True)

        # Take the tone with RTC on and off in both modes
        print(f"model: {RECORDS} periodograms of {RECORD} samples, tone at bin {TONE_BIN}, "
              f"seed {seed}", flush=True)
        results = spectra(dac, switching, noise_rms, seed)
        results.update(spectra(dac, rtz_terms, noise_rms, seed, prefix="rtz_"))
        write_spectrum(env["folder"] / "spectrum.txt", results)
        figures = {}
        for name, (difference, outp) in results.items():
            figures[name], spur = sfdr_db(difference)
            single, single_spur = sfdr_db(outp)
            print(f"{name}: SFDR {figures[name]:.2f} dB (spur at bin {spur}), OUTP alone {single:.2f} dB "
                  f"(bin {single_spur})", flush=True)
    except (MeasureError, ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {figures['rtc']:.5g}")
    print(f"sfdr_thermometer_db = {figures['thermometer']:.5g}")
    print(f"rtc_gain_db = {figures['rtc'] - figures['thermometer']:.5g}")
    print(f"rtz_sfdr_db = {figures['rtz_rtc']:.5g}")
    print(f"rtz_sfdr_thermometer_db = {figures['rtz_thermometer']:.5g}")
    print(f"rtz_rtc_gain_db = {figures['rtz_rtc'] - figures['rtz_thermometer']:.5g}")
    print(f"rtz_binary_error_lsb = {binary_error:.4g}")
    print(f"tail_fc = {step.tail.charge_c * 1e15:.5g}")
    print(f"noise_rms_na = {noise_rms * 1e9:.5g}")
    print(f"noise_density_fs_pa_rthz = {noise_estimate.density_1mhz_a_rthz['full'] * 1e12:.5g}")
    print(f"noise_snr_db = {noise_estimate.snr_db():.4g}")
    print(f"glitch_on_fc = {switching.glitch_on_p_c[0] * 1e15:.5g}")
    print(f"glitch_off_fc = {switching.glitch_off_p_c[0] * 1e15:.5g}")
    print(f"residue_fc = {step.unit.residue_c * 1e15:.5g}")
    print(f"crossing_sigma_ps = {np.std(step.crossing_off_s - step.crossing_on_s, ddof=1) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
