"""Spectrum and dynamic model tests"""

import numpy as np
import pytest

from maitrim import model, records, rtc, spectrum
from maitrim.model import ModelError
from maitrim.product import MAITRIM as PRODUCT

UNIT = 32e-6
BINARY = 1e-6 * 2.0 ** np.arange(5)
SUPPLY = 3.3
LOAD = 250.0


def exact_cells(unit_changes=None):
    units = np.full(32, UNIT)
    for index, change in (unit_changes or {}).items():
        units[index] *= 1 + change
    return model.Cells(units, BINARY.copy())


def sine_with_harmonic(harmonic_bin, level_dbc, records=2):
    """A sampled sine at the tone bin with one more tone level_dbc below it."""
    samples = np.arange(records * spectrum.RECORD)
    tone = np.sin(2 * np.pi * spectrum.TONE_BIN * samples / spectrum.RECORD)
    spur = 10 ** (level_dbc / 20) * np.sin(2 * np.pi * harmonic_bin * samples / spectrum.RECORD + 0.3)
    return tone + spur


def linear_curve(gamma, supply=SUPPLY, load=LOAD):
    """Group curves whose current rises by gamma of itself a volt, loads of 250 ohm."""
    voltage = np.linspace(supply - 0.5, supply + 0.05, 111)
    units = 32 * UNIT * (1 + gamma * (voltage - supply))
    binary = 31e-6 * (1 + gamma * (voltage - supply))
    return model.OutputCurve(voltage, units, voltage, binary, supply, load, load)


# SFDR reading

@pytest.mark.parametrize("harmonic_bin, where", [(3 * spectrum.TONE_BIN, "above"), (41, "below")])
def test_harmonic_at_minus_70_dbc_reads_70_db(harmonic_bin, where):
    power = spectrum.averaged_power(sine_with_harmonic(harmonic_bin, -70.0))
    sfdr, spur = spectrum.sfdr_db(power)
    print(f"harmonic {where} the tone at bin {harmonic_bin}: SFDR {sfdr:.3f} dB at bin {spur}")
    assert spur == harmonic_bin
    assert sfdr == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("second_dbc, third_dbc", [(-70.0, -74.0), (-74.0, -70.0)])
def test_larger_of_two_spurs_sets_the_sfdr_in_either_order(second_dbc, third_dbc):
    second, third = 2 * spectrum.TONE_BIN, 3 * spectrum.TONE_BIN
    signal = sine_with_harmonic(second, second_dbc) + sine_with_harmonic(third, third_dbc) - sine_with_harmonic(1, -300)
    sfdr, spur = spectrum.sfdr_db(spectrum.averaged_power(signal))
    print(f"second harmonic at {second_dbc:g} dBc, third at {third_dbc:g} dBc: SFDR {sfdr:.3f} dB at bin {spur}")
    assert spur == (second if second_dbc > third_dbc else third)
    assert sfdr == pytest.approx(70.0, abs=0.1)


def test_thirteenth_harmonic_folds_below_the_tone():
    folded = 13 * spectrum.TONE_BIN % spectrum.RECORD
    folded = min(folded, spectrum.RECORD - folded)
    assert folded == 41 < spectrum.TONE_BIN


def test_ideal_ten_bit_tone_reads_its_quantisation_limit():
    codes = spectrum.tone_codes(spectrum.RECORD)
    sfdr, spur = spectrum.sfdr_db(spectrum.averaged_power(codes.astype(float)))
    print(f"ideal 10-bit codes: SFDR {sfdr:.2f} dB at bin {spur}")
    assert codes.min() == 0 and codes.max() == 1023
    assert 80 < sfdr < 84


def test_broken_spectrum_inputs_fail():
    with pytest.raises(ModelError):
        spectrum.averaged_power(np.ones(spectrum.RECORD + 1))
    with pytest.raises(ModelError):
        spectrum.averaged_power(np.full(spectrum.RECORD, np.nan))
    with pytest.raises(ModelError):
        spectrum.sfdr_db(np.zeros(spectrum.RECORD // 2 + 1))
    with pytest.raises(ModelError):
        spectrum.sfdr_db(np.ones(100))


# Encoder selections

@pytest.mark.parametrize("rtc_on", [True, False])
def test_vector_selections_match_the_encoder_rule(rtc_on):
    codes = spectrum.tone_codes(3000)
    units_on, binary_on = model.selections(codes, rtc_on)
    encoder = rtc.RtcEncoder(units=32)
    for sample, code in enumerate(codes):
        expected = encoder.encode(int(code), rtc_en=rtc_on)
        assert sum(1 << unit for unit in np.nonzero(units_on[sample])[0]) == expected.unit_on
        assert sum(1 << bit for bit in np.nonzero(binary_on[sample])[0]) == expected.bin_on


# Output conductance

def test_known_output_conductance_compresses_the_transfer():
    gamma = 0.05
    cells_at_supply = np.full(32, UNIT)
    measured = cells_at_supply * (1 - gamma * LOAD * cells_at_supply)
    cells = model.Cells(measured, BINARY * (1 - gamma * LOAD * BINARY))
    transfer = model.static_transfer(cells, curve=linear_curve(gamma))

    # Closed form of n units into the load: I = n Iu / (1 + gamma R n Iu)
    for count in (1, 8, 16, 31):
        ideal = count * UNIT / (1 + gamma * LOAD * count * UNIT)
        assert transfer[count << 5] == pytest.approx(ideal, rel=2e-5)

    # A positive conductance bows the curve above its endpoint line
    bow = model.inl(transfer)[512]
    expected = gamma * LOAD * 1023e-6 / 4 * 1023
    print(f"mid-scale INL {bow:.4f} LSB against {expected:.4f} LSB from the first-order bow")
    assert bow > 0
    assert bow == pytest.approx(expected, rel=0.05)


def test_flat_curve_leaves_the_transfer_as_the_cells_add():
    cells = exact_cells({3: 0.01})
    plain = model.static_transfer(cells)
    flat = model.static_transfer(cells, curve=linear_curve(0.0))
    assert np.max(np.abs(flat - plain)) < 1e-12


def test_curve_outside_its_range_and_broken_curves_fail():
    curve = linear_curve(0.01)
    with pytest.raises(ModelError):
        curve.current("units", SUPPLY - 1.0)
    voltage = np.linspace(3.0, 3.3, 5)
    with pytest.raises(ModelError):
        model.OutputCurve(voltage, np.full(5, np.nan), voltage, np.ones(5), SUPPLY, LOAD, LOAD)
    with pytest.raises(ModelError):
        model.OutputCurve(voltage, np.ones(5), voltage, np.ones(5), SUPPLY, 5.0, LOAD)


def test_missing_and_garbled_curve_records_fail(tmp_path):
    with pytest.raises(ModelError):
        records.read_output_curve(tmp_path)
    header = "Index   v-sweep   voltage   current   top   supply   outn_voltage   outn_current"
    for group in ("units", "binary"):
        rows = [f"{index}\t0\t{3.0 + 0.01 * index}\t1e-3\t3.3\t3.3\t3.0\t1e-3" for index in range(5)]
        (tmp_path / f"curve_{group}.txt").write_text("\n".join([header] + rows) + "\n")
    points = {"units": 5, "binary": 5}
    assert records.read_output_curve(tmp_path, points).load_p_ohm == pytest.approx(280, rel=1e-6)
    with pytest.raises(ModelError):
        records.read_output_curve(tmp_path)
    (tmp_path / "curve_binary.txt").write_text(header + "\n0\t0\t3.0\tgarbled\t3.3\t3.3\t3.0\t1e-3\n")
    with pytest.raises(ModelError):
        records.read_output_curve(tmp_path, points)


# Switching

def switching(late=0.5e-9, glitch=0.0):
    return model.Switching(late, late, glitch, glitch, glitch, glitch)


def test_one_unit_toggled_on_and_off_moves_its_periods():
    dac = model.Dac(exact_cells())
    codes = np.array([0, 0, 32, 32, 0, 0])
    units_on, binary_on = model.selections(codes)
    outp, outn = model.switching_currents(switching(1e-9, 2e-15), *dac.cell_currents(), units_on, binary_on)
    period = PRODUCT.period_s
    assert outp[2] == pytest.approx((-UNIT * 1e-9 + 2e-15) / period)
    assert outn[2] == pytest.approx((UNIT * 1e-9 + 2e-15) / period)
    assert outp[4] == pytest.approx((UNIT * 1e-9 + 2e-15) / period)
    assert outp[0] == outp[1] == outp[3] == outp[5] == 0


def test_equal_delays_without_glitch_act_as_a_linear_filter():
    dac = model.Dac(exact_cells({5: 0.001}))
    codes = spectrum.tone_codes(2 * spectrum.RECORD)
    late = 1e-9
    still, _ = model.output_sequence(dac, codes, False)
    moving, _ = model.output_sequence(dac, codes, False, switching(late))
    still_power, moving_power = spectrum.averaged_power(still), spectrum.averaged_power(moving)

    # Each period loses late / T of its step: H = 1 - (late / T)(1 - exp(-j w))
    omega = 2 * np.pi * np.arange(still_power.size) / spectrum.RECORD
    response = np.abs(1 - late / PRODUCT.period_s * (1 - np.exp(-1j * omega))) ** 2
    largest = np.argsort(still_power[1:])[-6:] + 1
    for index in largest:
        assert moving_power[index] == pytest.approx(still_power[index] * response[index], rel=1e-3)
    print(f"bins {sorted(largest.tolist())} follow the filter within 0.1%")


def test_own_delay_of_each_pair_spreads_what_one_delay_for_all_concentrates():
    dac = model.Dac(exact_cells())
    late_on = np.full(37, 1e-9)
    signs = np.where(np.arange(37) % 2, 1.0, -1.0)
    coherent = model.Switching(late_on, late_on + 15e-12, 0.0, 0.0, 0.0, 0.0)
    own = model.Switching(late_on, late_on + 15e-12 * signs, 0.0, 0.0, 0.0, 0.0)

    # Compare the same 15 ps on every pair with 15 ps of either sign that cancel over the ring
    second = {}
    for name, terms in (("every pair alike", coherent), ("own per pair", own)):
        power = spectrum.spectra(dac, terms, 0.0, seed=1, records=4)["rtc"][0]
        second[name] = 10 * np.log10(power[2 * spectrum.TONE_BIN] / power[spectrum.TONE_BIN])
        print(f"turn-off 15 ps late, {name}: second harmonic {second[name]:.2f} dBc with RTC")
    assert second["every pair alike"] > -85
    assert second["own per pair"] < second["every pair alike"] - 10


def test_switching_terms_refuse_nan_and_long_settling():
    with pytest.raises(ModelError):
        model.Switching(np.nan, 1e-9, 0, 0, 0, 0)
    with pytest.raises(ModelError):
        model.Switching(25e-9, 1e-9, 0, 0, 0, 0)


# Randomized thermometer coding

def test_one_unit_two_percent_high_gains_sfdr_with_rtc():
    dac = model.Dac(exact_cells({7: 0.02}))
    results = spectrum.spectra(dac, None, 0.0, seed=1, records=4)
    rtc_sfdr = spectrum.sfdr_db(results["rtc"][0])[0]
    plain_sfdr = spectrum.sfdr_db(results["thermometer"][0])[0]
    print(f"unit 7 2% high: RTC {rtc_sfdr:.2f} dB, thermometer {plain_sfdr:.2f} dB")
    assert rtc_sfdr > plain_sfdr


def test_noise_needs_a_seeded_generator():
    dac = model.Dac(exact_cells())
    with pytest.raises(ModelError):
        model.output_sequence(dac, np.zeros(8, int), True, None, 1e-9, None)


def test_spectrum_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert spectrum.main() == 1
    assert "error:" in capsys.readouterr().err


# Return to zero

def rtz(start=-130e-15, returned=28e-15):
    """RTZ terms in proportion to each cell's nominal current, unit 0's figures on every unit."""
    scale = np.concatenate([np.ones(32), 2.0 ** np.arange(5) / 32])
    return model.ReturnToZero(start * scale, start * scale, returned * scale, returned * scale, 5e-15, 6e-15)


def test_rtz_terms_in_proportion_to_the_cells_filter_the_codes():
    dac = model.Dac(exact_cells())
    codes = spectrum.tone_codes(4 * spectrum.RECORD)
    results = spectrum.spectra(dac, rtz(), 0.0, seed=1, records=4, prefix="rtz_")
    assert set(results) == {"rtz_rtc", "rtz_thermometer"}
    still = spectrum.averaged_power(codes.astype(float))

    # Each period holds half its code, its start and the return of the code before: H = a + b exp(-j w)
    period = PRODUCT.period_s
    own, before = (period / 2 - 130e-15 / UNIT) / period, 28e-15 / UNIT / period
    omega = 2 * np.pi * np.arange(still.size) / spectrum.RECORD
    gain = np.abs(own + before * np.exp(-1j * omega)) ** 2
    largest = np.argsort(still[1:])[-6:] + 1
    for name, (power, _) in results.items():
        scale = power[spectrum.TONE_BIN] / (still[spectrum.TONE_BIN] * gain[spectrum.TONE_BIN])
        print(f"{name}: bins {sorted(largest.tolist())} against the filtered codes")
        for index in largest:
            assert power[index] == pytest.approx(scale * still[index] * gain[index], rel=1e-6)


def test_rtz_binary_start_out_of_proportion_lifts_the_spurs():
    dac = model.Dac(exact_cells())
    terms = rtz()
    terms.start_p_c[32] -= 5e-15
    terms.start_n_c[32] -= 5e-15
    sfdr = spectrum.sfdr_db(spectrum.spectra(dac, terms, 0.0, seed=1, records=4)["rtc"][0])[0]
    print(f"bit 0 with 5 fC more start charge: SFDR {sfdr:.2f} dB with RTC")
    assert sfdr < 80


def test_rtz_rtc_gains_on_a_unit_two_percent_high():
    dac = model.Dac(exact_cells({7: 0.02}))
    results = spectrum.spectra(dac, rtz(), 0.0, seed=1, records=4, prefix="rtz_")
    rtc_sfdr, plain_sfdr = (spectrum.sfdr_db(results[name][0])[0] for name in ("rtz_rtc", "rtz_thermometer"))
    print(f"RTZ, unit 7 2% high: RTC {rtc_sfdr:.2f} dB, thermometer {plain_sfdr:.2f} dB")
    assert rtc_sfdr > plain_sfdr
