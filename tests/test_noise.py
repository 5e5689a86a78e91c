"""Noise estimate tests"""

import math

import numpy as np
import pytest

from maitrim import noise
from maitrim.model import ModelError

LOAD = 250.0
KT = noise.BOLTZMANN * 300.15
FREQUENCY = np.logspace(3, 8, 51)
FULL_CURRENT = 1.023e-3


def write_operating(folder, states=("1023", "512"), drop=None):
    """An operating record of both codes with 250 ohm loads."""
    lines = []
    for code in states:
        current_p = FULL_CURRENT if code == "1023" else 0.512e-3
        lines += [f"record {code}", f"current_p = {current_p:.10e}", f"current_n = {1.055e-3 - current_p:.10e}",
                  f"load_p = {LOAD:.10e}", f"load_n = {LOAD:.10e}", "bias = 1.0250000000e+00"]
    lines = [line for line in lines if line.split()[0] != drop]
    (folder / noise.OPERATING_RECORD).write_text("\n".join(lines) + "\n")


def write_spectrum(folder, code, density, frequency=FREQUENCY):
    """A wrdata file of the differential output voltage density."""
    rows = [" frequency         onoise_spectrum  "]
    rows += [f" {point:.10e}  {value:.10e} " for point, value in zip(frequency, density)]
    (folder / noise.SPECTRUM.format(code=code)).write_text("\n".join(rows) + "\n")


def write_sources(folder, code, spot, frequency, load_share=1.0):
    """A print of every generator: two loads at load_share of 4kTR and one array device."""
    thermal = math.sqrt(4 * KT * LOAD * load_share)
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1.0000000000e-12"]
    for load in ("xrp", "xrn"):
        device = f"onoise_n.xload.{load}.nr1"
        lines += [f"{device} = {thermal:.10e}", f"{device}_body thermal noise = {thermal:.10e}",
                  f"{device}_body 1/f noise = 0.0000000000e+00"]
    device = "onoise_n.xarray.x7.nsg13_hv_nmos"
    lines += [f"{device} = 1.0000000000e-09", f"{device}_flicker = 0.0000000000e+00",
              f"{device}_flicker = 6.0000000000e-10", f"{device}_idid = 8.0000000000e-10"]
    total = math.sqrt(2 * thermal ** 2 + 1e-18)
    lines.append(f"onoise_spectrum = {total:.10e}")
    (folder / noise.SOURCES.format(code=code, spot=spot)).write_text("\n".join(lines) + "\n")


def write_run(folder, full, mid):
    """Every file of a noise run with the given voltage densities."""
    write_operating(folder)
    for code, density in (("1023", full), ("512", mid)):
        write_spectrum(folder, code, density)
        for spot, frequency in noise.SPOTS.items():
            write_sources(folder, code, spot, frequency)
    return folder


# Integration

def test_flat_density_integrates_to_square_times_bandwidth(tmp_path):
    density = 10e-12 * LOAD
    estimate = noise.read_estimate(write_run(tmp_path, np.full(51, density), np.full(51, density)))
    low, high = noise.BAND_HZ
    rms = estimate.rms_a(low, high, "full")
    print(f"flat 10 pA/sqrt(Hz) from {low:.1f} Hz to {high:.3g} Hz gives {rms * 1e9:.4f} nA rms")
    assert rms == pytest.approx(10e-12 * math.sqrt(high - low), rel=1e-9)
    assert estimate.band_rms_a["mid"] == pytest.approx(rms, rel=1e-9)


def test_flicker_density_integrates_to_its_log():
    corner = 1e-16
    power = corner / FREQUENCY
    total = noise.power_law_integral(FREQUENCY, power, 6103.5, 2.5e7)
    print(f"1/f power of {corner:g} A^2 gives {total:.6e} A^2 against {corner * math.log(2.5e7 / 6103.5):.6e}")
    assert total == pytest.approx(corner * math.log(2.5e7 / 6103.5), rel=1e-9)


def test_rising_density_integrates_exactly_between_points():
    power = 1e-30 * FREQUENCY ** 2
    total = noise.power_law_integral(FREQUENCY, power, 2e4, 3e7)
    print(f"f^2 power gives {total:.6e}")
    assert total == pytest.approx(1e-30 * (3e7 ** 3 - 2e4 ** 3) / 3, rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(ModelError, match="outside the sweep"):
        noise.power_law_integral(FREQUENCY, np.ones(51), 500.0, 2.5e7)


# Estimate

def test_voltage_density_becomes_current_through_the_mean_load(tmp_path):
    voltage = 5e-9 * np.sqrt(1 + 1e4 / FREQUENCY)
    estimate = noise.read_estimate(write_run(tmp_path, voltage, np.full(51, 3.5e-9)))
    spot = estimate.density_1mhz_a_rthz
    print(f"1 MHz densities: full {spot['full'] * 1e12:.3f}, mid {spot['mid'] * 1e12:.3f} pA/sqrt(Hz)")
    assert spot["full"] == pytest.approx(5e-9 * math.sqrt(1.01) / LOAD, rel=1e-9)
    assert spot["mid"] == pytest.approx(3.5e-9 / LOAD, rel=1e-9)
    assert estimate.load_ohm["full"] == (LOAD, LOAD)
    assert estimate.density_a_rthz["mid"].shape == estimate.frequency_hz.shape


def test_snr_of_a_full_scale_sine_takes_the_mean_noise_power(tmp_path):
    full, mid = 20e-12, 10e-12
    estimate = noise.read_estimate(write_run(tmp_path, np.full(51, full * LOAD), np.full(51, mid * LOAD)))
    low, high = noise.BAND_HZ
    expected = 10 * math.log10(FULL_CURRENT ** 2 / 2 / (0.5 * (full ** 2 + mid ** 2) * (high - low)))
    print(f"SNR {estimate.snr_db():.3f} dB against {expected:.3f} dB")
    assert estimate.snr_db() == pytest.approx(expected, abs=1e-9)
    assert estimate.model_rms_a() == pytest.approx(math.sqrt(0.5 * (full ** 2 + mid ** 2) * (high - low)), rel=1e-9)


def test_loads_at_four_kt_r_give_a_ratio_of_one(tmp_path):
    estimate = noise.read_estimate(write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9)), 27.0)
    ratio = estimate.load_thermal_ratio("mid")
    print(f"load thermal ratio {ratio:.6f}")
    assert ratio == pytest.approx(1.0, rel=1e-6)


def test_silent_loads_give_a_ratio_of_zero(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    write_sources(tmp_path, "1023", "1meg", 1e6, load_share=0.0)
    estimate = noise.read_estimate(tmp_path, 27.0)
    print(f"silent loads give {estimate.load_thermal_ratio('full'):.3g}")
    assert estimate.load_thermal_ratio("full") == 0.0


def test_generators_split_from_their_devices(tmp_path):
    write_sources(tmp_path, "1023", "1meg", 1e6)
    values = noise.read_sources(tmp_path / noise.SOURCES.format(code="1023", spot="1meg"))
    devices, generators = noise.split_sources(values)
    print(f"devices {sorted(noise.device_name(name) for name in devices)}")
    assert sorted(noise.device_name(name) for name in devices) == ["xarray.x7", "xload.xrn", "xload.xrp"]
    assert generators[("onoise_n.xarray.x7.nsg13_hv_nmos", "flicker")] == pytest.approx(3.6e-19)
    assert ("onoise_n.xload.xrp.nr1", "body 1/f noise") in generators


def test_array_devices_group_by_gate_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell_array VBN VCASN AVSS GP0 GN0 OUTP OUTN\n"
                       "X0 s0 GP0 OUTP AVSS sg13_hv_nmos w=5u l=0.45u\n"
                       "X1 s0 VCASN mid0 AVSS sg13_hv_nmos w=7.92u\n+ l=1u\n"
                       "X2 mid0 VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u\n.ends\n")
    gates = noise.gate_nets(netlist)
    print(f"gates {gates}")
    assert [noise.group(f"xarray.x{index}", gates) for index in range(3)] == \
        ["array switches", "array cascodes", "array sources"]
    assert noise.group("xload.xrp", gates) == "load resistors"


# Failures

def test_missing_spectrum_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    (tmp_path / noise.SPECTRUM.format(code="512")).unlink()
    with pytest.raises(ModelError, match="no such spectrum"):
        noise.read_estimate(tmp_path)


def test_missing_source_list_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    (tmp_path / noise.SOURCES.format(code="1023", spot="10k")).unlink()
    with pytest.raises(ModelError, match="no such list"):
        noise.read_estimate(tmp_path)


def test_garbled_spectrum_line_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    path = tmp_path / noise.SPECTRUM.format(code="1023")
    text = path.read_text()
    garbled = text.replace(" 1.0000000000e+06  3.0000000000e-09", " 1.0e+06  3.0e-09  7")
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ModelError, match="unreadable line"):
        noise.read_estimate(tmp_path)


def test_garbled_operating_line_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    path = tmp_path / noise.OPERATING_RECORD
    text = path.read_text()
    garbled = text.replace("load_n = ", "load_n := ", 1)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ModelError, match="unreadable line"):
        noise.read_estimate(tmp_path)


def test_nan_density_fails(tmp_path):
    density = np.full(51, 3e-9)
    density[20] = math.nan
    write_run(tmp_path, density, np.full(51, 3e-9))
    with pytest.raises(ModelError, match="nan"):
        noise.read_estimate(tmp_path)


def test_negative_density_fails(tmp_path):
    density = np.full(51, 3e-9)
    density[30] = -1e-9
    write_run(tmp_path, np.full(51, 3e-9), density)
    with pytest.raises(ModelError, match="negative noise density"):
        noise.read_estimate(tmp_path)


def test_missing_state_in_the_operating_record_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    write_operating(tmp_path, states=("1023",))
    with pytest.raises(ModelError, match="mid state"):
        noise.read_estimate(tmp_path)


def test_missing_load_value_fails(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    write_operating(tmp_path, drop="load_p")
    with pytest.raises(ModelError, match="lacks load_p"):
        noise.read_estimate(tmp_path)


def test_estimate_without_a_state_fails():
    with pytest.raises(ModelError, match="mid"):
        noise.NoiseEstimate(FREQUENCY, {"full": np.ones(51)}, {"full": (LOAD, LOAD)}, {"full": (1e-3, 0.0)})


def test_states_swept_at_other_frequencies_fail(tmp_path):
    write_run(tmp_path, np.full(51, 3e-9), np.full(51, 3e-9))
    write_spectrum(tmp_path, "512", np.full(51, 3e-9), np.logspace(3, 8, 51) * 1.01)
    with pytest.raises(ModelError, match="other frequencies"):
        noise.read_estimate(tmp_path)


def test_run_that_leaves_no_files_fails(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.temp 27\n")
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    write_run(folder, np.full(51, 3e-9), np.full(51, 3e-9))
    monkeypatch.setattr(noise, "run", lambda name, title, body, env: env["folder"])
    print("a deck that writes nothing must not leave the old files to be read")
    with pytest.raises(ModelError, match="no such record"):
        noise.run_noise({"folder": folder, "header": header, "netlist": netlist})


def test_header_temperature_is_read(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.option method=gear\n.temp -40\n")
    assert noise.header_temperature(header) == -40.0
