"""Dynamic bench tests"""

import numpy as np
import pytest

from maitrim import dynamic, model, post, stimulus
from maitrim.measure import MeasureError
from maitrim.model import ModelError
from maitrim.ngspice import ROOT

SAMPLES = stimulus.DYNAMIC_SAMPLES
CYCLES = stimulus.DYNAMIC_CYCLES


def tone(harmonics=None):
    """A coherent tone of 500 uA with harmonics given as {order: dBc}, each at its own phase."""
    n = np.arange(SAMPLES)
    signal = 500e-6 * np.sin(2 * np.pi * CYCLES * n / SAMPLES)
    for order, dbc in (harmonics or {}).items():
        signal += 500e-6 * 10 ** (dbc / 20) * np.cos(2 * np.pi * order * CYCLES * n / SAMPLES + order)
    return signal


def write_record(path, samples, words, clock_high=1.2):
    """A DAC record whose differential current steps to each sample at its switching edge.

    Each period's last interval averages two samples, which is 0.0125% of the next step on this grid.
    """
    step = 0.005e-9
    time = np.arange(round((post.switch_edge(words) + 5e-9) / step)) * step
    phase = (time - post.FIRST_RISE) % post.PERIOD
    clock = np.where((time >= post.FIRST_RISE) & (phase < post.PERIOD / 2), clock_high, 0.0)
    difference = np.zeros_like(time)

    # Put each switching edge on a time point at the clock's half level, so that its crossing is exact
    for index in range(words + 1):
        point = round(post.switch_edge(index) / step)
        clock[point] = clock_high / 2
        if index < len(samples):
            difference[point:] = samples[index]
    lines = ["time i(vsensep) i(vsensen) v(clk)"]
    lines += [f"{t:.6e} {d / 2 + 5e-4:.9e} {5e-4 - d / 2:.9e} {c:.3f}" for t, d, c in zip(time, difference, clock)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_harmonics_fold_into_the_first_nyquist_zone():
    print(f"harmonic bins: {[dynamic.harmonic_bin(order) for order in range(1, 8)]}")
    assert dynamic.harmonic_bin(1) == CYCLES
    assert dynamic.harmonic_bin(3) == 3 * CYCLES
    assert dynamic.harmonic_bin(7) == SAMPLES - 7 * CYCLES
    assert dynamic.harmonic_bin(3, cycles=5, samples=16) == 1


@pytest.mark.parametrize("hd3", [-60.0, -75.0])
def test_third_harmonic_reads_its_level(hd3):
    figures = dynamic.tone_figures(tone({3: hd3, 2: -90.0}))
    print(f"HD3 {hd3} dBc reads {figures['hd3_dbc']:.3f}, SFDR {figures['sfdr_db']:.3f} dB")
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(-hd3, abs=0.01)
    assert figures["spur_bin"] == dynamic.harmonic_bin(3)


def test_larger_second_harmonic_sets_the_sfdr():
    figures = dynamic.tone_figures(tone({2: -65.0, 3: -80.0}))
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.01)
    assert figures["spur_bin"] == dynamic.harmonic_bin(2)


def test_short_or_broken_records_fail():
    with pytest.raises(ModelError):
        dynamic.tone_figures(tone()[:-1])
    broken = tone()
    broken[5] = np.nan
    with pytest.raises(ModelError):
        dynamic.tone_figures(broken)


def test_period_means_of_steps_and_a_ramp():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 20e-9, 1.0, 3.0) + time / 40e-9
    means = dynamic.period_means(time, value, np.array([0.0, 20e-9, 40e-9]))
    print(f"means {means}")
    assert means == pytest.approx([1.25, 3.75], abs=1e-3)
    with pytest.raises(MeasureError):
        dynamic.period_means(time, value, np.array([0.0, 50e-9]))


def test_record_gives_one_sample_a_word(tmp_path):
    samples = np.array([100e-6, -300e-6, 250e-6, -20e-6, 0.0])
    path = write_record(tmp_path / "dynamic.txt", samples, len(samples))
    measured = dynamic.transistor_samples(path, len(samples))
    print(f"samples {measured * 1e6} uA")
    assert measured == pytest.approx(samples, abs=0.1e-6)


def test_missing_clock_edge_and_garbled_record_fail(tmp_path):
    samples = np.array([100e-6, -300e-6, 250e-6])
    path = write_record(tmp_path / "dynamic.txt", samples, len(samples))
    with pytest.raises(MeasureError):
        dynamic.transistor_samples(path, len(samples) + 3)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        dynamic.transistor_samples(path, len(samples))
    with pytest.raises(MeasureError):
        dynamic.transistor_samples(tmp_path / "absent.txt", len(samples))


@pytest.mark.parametrize("square", [0.52, -0.3])
def test_error_terms_return_known_coefficients(square):
    codes = np.array(stimulus.dynamic_codes())
    step = np.diff(codes)
    error = 0.1 - 2e-3 * step + square * step * np.abs(step) / 1e4
    terms = dynamic.error_terms(codes, error)
    print(f"terms {terms}")
    assert terms == pytest.approx([0.1, -2e-3, square], abs=1e-9)
    with pytest.raises(ModelError):
        dynamic.error_terms(codes[1:], error)


def test_dynamic_command_outside_signoff_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(variable, raising=False)
    assert dynamic.main(["rtc"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["rtz"], ["rtc", "thermometer"], ["rtz_rtc", "rtz_thermometer"]])
def test_dynamic_command_takes_one_coding(argv, capsys):
    assert dynamic.main(argv) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("level", [-70.0, -85.0])
def test_difference_harmonic_reads_what_one_record_adds(level):
    print(f"model without the third harmonic, transistors with it at {level} dBc")
    measured, modelled = tone({3: level}), tone({})
    assert dynamic.difference_harmonic_dbc(measured, modelled) == pytest.approx(level, abs=0.01)
    assert dynamic.difference_harmonic_dbc(modelled, measured) == pytest.approx(level, abs=0.01)


def test_difference_harmonic_refuses_a_short_record():
    print("record one sample short")
    with pytest.raises(ModelError, match="samples"):
        dynamic.difference_harmonic_dbc(tone({})[:-1], tone({})[:-1])


def test_every_coding_has_a_bench_with_its_stimulus_and_rows():
    import tomllib
    benches, rows = {}, set()
    for path in ("signoff/dynamic.toml", "dynamic/rtz.toml"):
        with open(ROOT / path, "rb") as handle:
            configuration = tomllib.load(handle)
        benches.update({bench["name"]: bench["command"] for bench in configuration["bench"]})
        rows |= {row["figure"] for row in configuration["spec"]}
    for name, (rtc_on, rtz) in dynamic.CODINGS.items():
        print(f"{name}: RTC {'on' if rtc_on else 'off'}, {'RTZ' if rtz else 'NRZ'}, {benches[f'dynamic_{name}']}")
        assert benches[f"dynamic_{name}"] == f"python3 -m maitrim.dynamic {name}"
        assert (stimulus.CASES / f"dynamic_{name}.hex").is_file()
        assert {f"dynamic_{name}.{figure}" for figure in ("error_rms_lsb", "sfdr_gap_db", "hd3_gap_db")} <= rows


@pytest.mark.parametrize("rtz", [False, True])
def test_model_without_its_cell_step_record_fails(tmp_path, rtz):
    print(f"{'RTZ' if rtz else 'NRZ'} model from a run folder that lacks the cell step record")
    points = {"-1": {"outp": 1e-12, "outn": 1.055e-3, "bias": 1.0}}
    cells = model.Cells(np.full(32, 32e-6), 1e-6 * 2.0 ** np.arange(5))
    with pytest.raises(ModelError, match="cell_step"):
        dynamic.build_model(points, cells, None, tmp_path / ("cell_step_rtz.txt" if rtz else "cell_step.txt"), rtz)


def test_rtz_model_of_the_same_codes_has_half_the_nrz_swing():
    dac = model.Dac(model.Cells(np.full(32, 32e-6), 1e-6 * 2.0 ** np.arange(5)))
    codes = np.array(stimulus.dynamic_codes())
    terms = model.ReturnToZero(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    nrz = model.output_sequence(dac, codes, True)[0]
    rtz = model.output_sequence(dac, codes, True, terms)[0]
    print(f"NRZ swing {np.ptp(nrz) * 1e6:.3f} uA, RTZ {np.ptp(rtz) * 1e6:.3f} uA")
    assert rtz == pytest.approx(nrz / 2, abs=1e-12)
