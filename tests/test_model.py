"""Model tests"""

import math

import numpy as np
import pytest

from maitrim import linearity, model
from maitrim.model import ModelError

UNIT = 32e-6
BINARY = 1e-6 * 2.0 ** np.arange(5)


def cells(unit_changes=None, binary_changes=None):
    """Nominal cells with some made high or low by a fraction."""
    units, binary = np.full(32, UNIT), BINARY.copy()
    for index, change in (unit_changes or {}).items():
        units[index] *= 1 + change
    for bit, change in (binary_changes or {}).items():
        binary[bit] *= 1 + change
    return model.Cells(units, binary)


def write_record(path, points):
    """A mismatch record as the deck writes it, from {label: (outp, outn, bias)}."""
    lines = []
    for label, (outp, outn, bias) in points.items():
        lines += [f"record {label}", f"outp = {outp:.10e}", f"outn = {outn:.10e}", f"bias = {bias:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def full_record(off=2e-9):
    """Every cell at its nominal current on top of an all-off OUTP reading."""
    points = {"-1": (off, 1.055e-3, 1.02)}
    for index, current in enumerate(list(np.full(32, UNIT)) + list(BINARY)):
        points[str(index)] = (off + current, 1.055e-3 - current, 1.02)
    return points


# Transfer curve

def test_plain_thermometer_takes_units_from_zero_and_binary_bits():
    test = cells({0: 0.5, 1: 0.25, 31: 1.0}, {0: 0.5})
    curve = model.static_transfer(test)
    print(f"code 33 gives {curve[33] * 1e6:.3f} uA, code 65 {curve[65] * 1e6:.3f} uA")
    assert curve[0] == 0
    assert curve[33] == pytest.approx(48e-6 + 1.5e-6)
    assert curve[65] == pytest.approx(48e-6 + 40e-6 + 1.5e-6)
    assert curve[1023] == pytest.approx(48e-6 + 40e-6 + 29 * 32e-6 + 31.5e-6)


def test_ideal_array_at_any_gain_has_no_dnl_or_inl():
    for gain in (0.9, 1.0, 1.07):
        test = model.Cells(np.full(32, UNIT * gain), BINARY * gain)
        curve = model.static_transfer(test)
        assert model.endpoint_lsb(curve) == pytest.approx(1e-6 * gain)
        assert model.worst(model.dnl(curve)) < 1e-9
        assert model.worst(model.inl(curve)) < 1e-9


def test_unit_high_binary_low_gives_hand_computed_dnl_and_inl():
    # Unit 0 at 32.32 uA and bit 4 at 15.68 uA keep 1023 uA at code 1023, so the LSB is 1 uA
    curve = model.static_transfer(cells({0: 0.01}, {4: -0.02}))
    dnl, inl = model.dnl(curve), model.inl(curve)
    print(f"DNL into 16, 32, 64: {dnl[15]:+.3f} {dnl[31]:+.3f} {dnl[63]:+.3f}; INL at 16, 32: {inl[16]:+.3f} {inl[32]:+.3f}")
    assert model.endpoint_lsb(curve) == pytest.approx(1e-6)
    assert dnl[15] == pytest.approx(-0.32)
    assert dnl[31] == pytest.approx(0.64)
    assert dnl[63] == pytest.approx(0.32)
    assert inl[16] == pytest.approx(-0.32)
    assert inl[32] == pytest.approx(0.32)
    assert inl[48] == pytest.approx(0.0, abs=1e-9)
    assert model.worst(dnl) == pytest.approx(0.64)
    assert model.worst(inl) == pytest.approx(0.32)


def test_unit_low_binary_high_gives_the_opposite_signs():
    curve = model.static_transfer(cells({0: -0.01}, {4: 0.02}))
    dnl, inl = model.dnl(curve), model.inl(curve)
    assert dnl[15] == pytest.approx(0.32)
    assert dnl[31] == pytest.approx(-0.64)
    assert inl[16] == pytest.approx(0.32)
    assert inl[32] == pytest.approx(-0.32)
    assert model.worst(dnl) == pytest.approx(0.64)
    assert model.worst(inl) == pytest.approx(0.32)


def test_worst_takes_the_larger_magnitude_in_both_orders():
    for values in ([0.2, -0.5], [-0.5, 0.2], [-0.2, 0.5], [0.5, -0.2]):
        assert model.worst(values) == pytest.approx(0.5)


def test_flat_curve_and_empty_worst_fail():
    with pytest.raises(ModelError, match="does not rise"):
        model.inl(np.zeros(1024))
    with pytest.raises(ModelError, match="no finite"):
        model.worst([])
    with pytest.raises(ModelError, match="no finite"):
        model.worst([0.1, float("nan")])


def test_wrong_cell_count_fails():
    with pytest.raises(ModelError, match="31 units"):
        model.Cells(np.full(31, UNIT), BINARY)


# Cell statistics

def test_binary_error_against_share_of_mean_unit():
    errors = model.binary_errors(cells({}, {0: 0.03, 4: -0.02}))
    assert errors == pytest.approx([0.03, 0, 0, 0, -0.02], abs=1e-12)


def test_unit_sigma_of_alternating_units():
    units = UNIT * (1 + 0.01 * np.array([1, -1] * 16))
    sigma = model.unit_sigma(model.Cells(units, BINARY))
    assert sigma == pytest.approx(0.01 * math.sqrt(32 / 31))


def test_pelgrom_part_and_cell_of_four_parts():
    # 1 um by 1 um at gm/ID 10 /V: 70 mV of VT spread gives 7%, with 0.5%, 0.3% and 0.3% beside it
    assert model.part_sigma(1.0, 1.0, 10.0) == pytest.approx(math.sqrt(0.07**2 + 0.005**2 + 2 * 0.003**2))
    part = model.part_sigma(7.92, 9.0, 4.564)
    assert model.cell_sigma([(7.92, 9.0)] * 4, 4.564) == pytest.approx(part / 2)
    assert part == pytest.approx(0.003863, rel=1e-3)


def test_gm_over_id_from_raised_reference():
    low, high = {"outn": 1e-3, "bias": 1.0}, {"outn": 1.01e-3, "bias": 1.002}
    assert model.gm_over_id(low, high) == pytest.approx(math.log(1.01) / 0.002)
    with pytest.raises(ModelError, match="must rise"):
        model.gm_over_id(high, low)


# Records

def test_record_gives_cells_less_the_all_off_reading(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record(off=2e-9))
    test = model.cells_from_record(model.read_record(path))
    assert test.units == pytest.approx(np.full(32, UNIT), rel=1e-9)
    assert test.binary == pytest.approx(BINARY, rel=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="no such record"):
        model.read_record(tmp_path / "none.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "mismatch.txt").write_text("\n")
    with pytest.raises(ModelError, match="empty record"):
        model.read_record(tmp_path / "mismatch.txt")


def test_garbled_number_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    path.write_text(path.read_text().replace("outp = 3.2", "outp = 3,2", 1))
    with pytest.raises(ModelError, match="unreadable"):
        model.read_record(path)


def test_stray_line_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    path.write_text("Error: no such vector outp\n" + path.read_text())
    with pytest.raises(ModelError, match="unreadable line"):
        model.read_record(path)


def test_point_without_a_value_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    lines = path.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("bias")))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="lacks bias"):
        model.read_record(path)


def test_missing_cell_point_fails(tmp_path):
    points = full_record()
    del points["36"]
    path = write_record(tmp_path / "mismatch.txt", points)
    with pytest.raises(ModelError, match="lacks point 36"):
        model.cells_from_record(model.read_record(path))


def test_balanced_record_passes_and_a_lost_current_shows(tmp_path):
    points = full_record()
    balanced = model.read_record(write_record(tmp_path / "balanced.txt", points))
    assert model.current_balance(balanced) == pytest.approx(0, abs=1e-9)
    outp, outn, bias = points["16"]
    points["16"] = (outp - 0.47e-6, outn, bias)
    lost = model.read_record(write_record(tmp_path / "lost.txt", points))
    print(f"0.47 uA lost at unit 16 gives {model.current_balance(lost):.2e}")
    assert model.current_balance(lost) == pytest.approx(0.47e-6 / (1.055e-3 + 2e-9), rel=1e-6)


# Source sizes

def test_source_parts_follow_cascodes_to_their_sources(tmp_path):
    path = tmp_path / "source_array.sp"
    path.write_text("\n".join([
        ".subckt source_array VBN VCASN AVSS D0 DB0",
        "xsrc0a m0a VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1",
        "xcas0a D0 VCASN m0a AVSS sg13_hv_nmos w=7.92u l=1u ng=1",
        "xsrc0b m0b VBN AVSS AVSS sg13_hv_nmos w=7.92u l=9u ng=1",
        "xcas0b D0 VCASN m0b AVSS sg13_hv_nmos w=7.92u l=1u ng=1",
        "xsrcb0 mb0 VBN AVSS AVSS sg13_hv_nmos w=1110n l=9u ng=1",
        "xcasb0 DB0 VCASN mb0 AVSS sg13_hv_nmos w=1.11u l=1u ng=1",
        ".ends"]) + "\n")
    parts = linearity.source_parts(path)
    assert parts["D0"] == [pytest.approx((7.92, 9.0))] * 2
    assert parts["DB0"] == [pytest.approx((1.11, 9.0))]
