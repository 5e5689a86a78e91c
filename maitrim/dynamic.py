"""Dynamic bench: the full DAC on a coherent sine against the model on the same codes"""

import resource
import sys
import time

import numpy as np

from maitrim import blocks, measure, model, post, records, response, spectrum, stimulus
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, environment

DECK = ROOT / "benches/dynamic.sp"
# Benches by name: RTC on, RTZ mode
CODINGS = {"rtc": (True, False), "thermometer": (False, False), "rtz_rtc": (True, True),
           "rtz_thermometer": (False, True)}
OUTP, OUTN, CLOCK = "i(vsensep)", "i(vsensen)", "v(clk)"
HARMONICS = (2, 3)

# Periods with every cell on OUTN that the model puts before the codes, as the reset before the first
# word does, long enough that every drain A off since then has drawn its tail's limit
RESET_PERIODS = 400


def harmonic_bin(order, cycles=stimulus.DYNAMIC_CYCLES, samples=stimulus.DYNAMIC_SAMPLES):
    """Bin of a harmonic of the tone, folded into 0 to samples / 2."""
    folded = order * cycles % samples
    return min(folded, samples - folded)


def switching_edges(time_s, clock, words):
    """CLK falling edges at the DAC's pin that move the switches for each word, and the one after the last."""
    crossings = measure.falling_edges(time_s, clock)
    edges = []
    for index in range(words + 1):
        nominal = post.switch_edge(index)
        near = crossings[np.abs(crossings - nominal) < post.PERIOD / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} CLK falling edges near {nominal * 1e9:.2f} ns, where one is expected")
        edges.append(near[0])
    return np.array(edges)


def period_means(time_s, value, edges):
    """Mean of a record over each span between consecutive edges."""
    if edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise MeasureError(f"the periods from {edges[0] * 1e9:.2f} to {edges[-1] * 1e9:.2f} ns run past the record")
    charge = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time_s) / 2)))
    at_edges = np.interp(edges, time_s, charge)
    return np.diff(at_edges) / np.diff(edges)


def transistor_samples(path, words):
    """OUTP less OUTN averaged over each clock period, one sample a player word."""
    data = measure.read_columns(path, [OUTP, OUTN, CLOCK])
    for name in (OUTP, OUTN, CLOCK):
        if not np.all(np.isfinite(data[name])):
            raise MeasureError(f"{path}: {name} holds a value that is not a number")
    edges = switching_edges(data["time"], data[CLOCK], words)
    return period_means(data["time"], data[OUTP] - data[OUTN], edges)


def tone_figures(samples):
    """SFDR and the second and third harmonics in dBc of one coherent record."""
    samples = np.asarray(samples, float)
    if samples.size != stimulus.DYNAMIC_SAMPLES or not np.all(np.isfinite(samples)):
        raise ModelError(f"{samples.size} samples, where the record has {stimulus.DYNAMIC_SAMPLES} finite ones")
    power = np.abs(np.fft.rfft(samples)) ** 2
    sfdr, spur = spectrum.sfdr_db(power, stimulus.DYNAMIC_CYCLES)
    tone = power[stimulus.DYNAMIC_CYCLES]
    harmonics = {order: float(10 * np.log10(power[harmonic_bin(order)] / tone)) for order in HARMONICS}
    return {"sfdr_db": sfdr, "spur_bin": spur, "hd2_dbc": harmonics[2], "hd3_dbc": harmonics[3]}


def error_terms(codes, error_lsb):
    """Least-squares fit of an error to an offset, the step and the step times its magnitude per 10^4 codes.

    The codes hold one more sample than the error, the one before its first.
    """
    codes, error_lsb = np.asarray(codes, float), np.asarray(error_lsb, float)
    if codes.size != error_lsb.size + 1:
        raise ModelError(f"{codes.size} codes for {error_lsb.size} errors, where one more code is needed")
    step = np.diff(codes)
    basis = np.column_stack([np.ones(step.size), step, step * np.abs(step) / 1e4])
    terms, *_ = np.linalg.lstsq(basis, error_lsb, rcond=None)
    return terms


def difference_harmonic_dbc(measured, modelled, order=3):
    """A harmonic of the transistors less the model, against the transistors' tone, in dBc.

    The code rounding is common to both records and drops out of their difference.
    """
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.shape != modelled.shape or measured.size != stimulus.DYNAMIC_SAMPLES:
        raise ModelError(f"{measured.size} and {modelled.size} samples, where the record has "
                         f"{stimulus.DYNAMIC_SAMPLES}")
    tone = np.abs(np.fft.rfft(measured)[stimulus.DYNAMIC_CYCLES]) ** 2
    harmonic = np.abs(np.fft.rfft(measured - modelled)[harmonic_bin(order)]) ** 2
    if not tone > 0:
        raise ModelError("the transistor record has no tone")
    return float(10 * np.log10(max(harmonic, 1e-300) / tone))


def build_model(points, cells, curve, step_record, rtz):
    """The model's DAC and its switching terms, NRZ or RTZ, from the block records in the run folder."""
    dac = model.Dac(cells, curve, points[records.ALL_OFF]["outp"])
    if rtz:
        step = response.read_rtz_response(step_record)
        terms, spread = response.rtz_from_step(step, dac)
        response.report_rtz(step, terms, spread)
        return dac, terms
    step = response.read_response(step_record)
    response.report(step)
    return dac, response.switching_from_step(step)


def mode_lsb(dac, switching):
    """One code step of OUTP in the model's samples, held at full scale and at zero; under half a DAC LSB in RTZ mode.

    The error of OUTP less OUTN is given in this step, as in NRZ mode, where it is measure.LSB.
    """
    if not isinstance(switching, model.ReturnToZero):
        return measure.LSB
    high = model.output_sequence(dac, np.full(4, 1023), False, switching)[1][-1]
    low = model.output_sequence(dac, np.zeros(4, int), False, switching)[1][-1]
    return float((high - low) / 1023)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in CODINGS:
        print(f"usage: python3 -m maitrim.dynamic {'|'.join(CODINGS)}", file=sys.stderr)
        return 2
    name = argv[0]
    rtc_on, rtz = CODINGS[name]
    try:
        env = environment()
        codes = np.array(stimulus.dynamic_codes())
        lead = stimulus.DYNAMIC_LEAD
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()

        # Run the model's block decks, the cell step in the bench's own mode
        points, cells = blocks.run_cells(env)
        curve = blocks.run_output_curve(env)
        step_record = response.run_deck(env, rtz)

        # One bench a coding and mode, so that the transients run side by side as jobs of signoff
        print(f"full-DAC deck: {stimulus.DYNAMIC_CYCLES} cycles in {stimulus.DYNAMIC_SAMPLES} samples after "
              f"{lead} lead-in samples, {'RTC on' if rtc_on else 'RTC off'}, {'RTZ' if rtz else 'NRZ'} mode, "
              f"trim code 16, no mismatch", flush=True)
        (env["folder"] / f"dynamic_{name}.txt").unlink(missing_ok=True)
        replace = {"dynamic_rtc.hex": f"dynamic_{name}.hex", "wrdata dynamic.txt": f"wrdata dynamic_{name}.txt"}
        blocks.timed_run(f"dynamic_{name}", f"* Maitrim dynamic, {name}", DECK, env, replace)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"every deck together took {cpu / 60:.1f} min of CPU, {(time.monotonic() - start) / 60:.1f} min "
              f"in all", flush=True)

        # Build the model and compare the record sample by sample
        measured = transistor_samples(env["folder"] / f"dynamic_{name}.txt", codes.size)[lead:]
        dac, switching = build_model(points, cells, curve, step_record, rtz)
        modelled = model.output_sequence(dac, codes, rtc_on, switching, reset_periods=RESET_PERIODS)[0][lead:]
        lsb = mode_lsb(dac, switching)
        print(f"one LSB of a sample is {lsb * 1e6:.4f} uA", flush=True)
        error = (measured - modelled) / lsb
        error_rms = float(np.sqrt(np.mean(error ** 2)))
        transistors, models = tone_figures(measured), tone_figures(modelled)
        hd3_difference = difference_harmonic_dbc(measured, modelled)
        offset, linear, square = error_terms(codes[lead - 1:], error)
        print(f"transistors SFDR {transistors['sfdr_db']:.2f} dB (bin {transistors['spur_bin']}), "
              f"HD2 {transistors['hd2_dbc']:.2f}, HD3 {transistors['hd3_dbc']:.2f} dBc; model SFDR "
              f"{models['sfdr_db']:.2f} dB (bin {models['spur_bin']}), HD2 {models['hd2_dbc']:.2f}, "
              f"HD3 {models['hd3_dbc']:.2f} dBc", flush=True)
        print(f"transistors less model {error_rms:.3f} LSB rms, fitted as {offset:+.3f} LSB "
              f"{linear * 1e3:+.3f} mLSB a code of step {square:+.3f} LSB per 10^4 codes squared of step "
              f"times its magnitude", flush=True)

        # Keep the samples for the datasheet and the trace
        np.savetxt(env["folder"] / f"dynamic_{name}_samples.txt", np.column_stack([codes[lead:], measured, modelled]),
                   header=f"code {name}_transistors_a {name}_model_a", fmt="%.9e")
    except (MeasureError, ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"error_rms_lsb = {error_rms:.4g}")
    print(f"sfdr_gap_db = {models['sfdr_db'] - transistors['sfdr_db']:.4g}")
    print(f"hd3_gap_db = {models['hd3_dbc'] - transistors['hd3_dbc']:.4g}")
    print(f"sfdr_transistor_db = {transistors['sfdr_db']:.4g}")
    print(f"sfdr_model_db = {models['sfdr_db']:.4g}")
    print(f"hd3_difference_dbc = {hd3_difference:.4g}")
    print(f"cpu_min = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
