"""Model tests"""

import math

import numpy as np
import pytest

from maitrim import linearity, model, records, response
from maitrim.model import ModelError
from maitrim.product import MAITRIM as PRODUCT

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
    test = records.cells_from_record(records.read_record(path))
    assert test.units == pytest.approx(np.full(32, UNIT), rel=1e-9)
    assert test.binary == pytest.approx(BINARY, rel=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="no such record"):
        records.read_record(tmp_path / "none.txt")


def test_empty_record_fails(tmp_path):
    (tmp_path / "mismatch.txt").write_text("\n")
    with pytest.raises(ModelError, match="empty record"):
        records.read_record(tmp_path / "mismatch.txt")


def test_garbled_number_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    path.write_text(path.read_text().replace("outp = 3.2", "outp = 3,2", 1))
    with pytest.raises(ModelError, match="unreadable"):
        records.read_record(path)


def test_stray_line_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    path.write_text("Error: no such vector outp\n" + path.read_text())
    with pytest.raises(ModelError, match="unreadable line"):
        records.read_record(path)


def test_point_without_a_value_fails(tmp_path):
    path = write_record(tmp_path / "mismatch.txt", full_record())
    lines = path.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("bias")))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="lacks bias"):
        records.read_record(path)


def test_missing_cell_point_fails(tmp_path):
    points = full_record()
    del points["36"]
    path = write_record(tmp_path / "mismatch.txt", points)
    with pytest.raises(ModelError, match="lacks point 36"):
        records.cells_from_record(records.read_record(path))


def test_balanced_record_passes_and_a_lost_current_shows(tmp_path):
    points = full_record()
    balanced = records.read_record(write_record(tmp_path / "balanced.txt", points))
    assert records.current_balance(balanced) == pytest.approx(0, abs=1e-9)
    outp, outn, bias = points["16"]
    points["16"] = (outp - 0.47e-6, outn, bias)
    lost = records.read_record(write_record(tmp_path / "lost.txt", points))
    print(f"0.47 uA lost at unit 16 gives {records.current_balance(lost):.2e}")
    assert records.current_balance(lost) == pytest.approx(0.47e-6 / (1.055e-3 + 2e-9), rel=1e-6)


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


# Switching terms from the cell step

UNIT_DELAY_ON_S = 1.0e-9
UNIT_DELAY_OFF_S = 1.3e-9
CROSS_S = 0.75e-9

# Absolute tolerance of times and charges, since pytest's default of 1e-12 would pass any charge
TIGHT = 1e-19

# Pair offsets in both signs: unit 5 later on and earlier off, unit 9 the other way, bit 2 later on
OFFSETS_ON_S = {5: 20e-12, 9: -20e-12, 34: 10e-12}
OFFSETS_OFF_S = {5: -10e-12, 9: 30e-12, 34: -5e-12}


def cell_step():
    """A cell step with round figures: unit 0 of 32 uA, binary cells of their nominal currents."""
    unit = response.Response(UNIT, 480e-6, 512e-6, -36e-15, 40e-15, 36.5e-15, -40.5e-15,
                             UNIT_DELAY_ON_S, UNIT_DELAY_OFF_S, -4e-15, -1.6e-15)
    binary = [response.Step(current, 480e-6, 480e-6 + current, 1.5e-15 * (bit + 1), -2e-15, -1e-15, 2.5e-15)
              for bit, current in enumerate(BINARY)]
    crossing_on, crossing_off = np.full(37, CROSS_S), np.full(37, CROSS_S - 15e-12)
    for pair, offset in OFFSETS_ON_S.items():
        crossing_on[pair] += offset
    for pair, offset in OFFSETS_OFF_S.items():
        crossing_off[pair] += offset
    return response.CellStep(unit, binary, crossing_on, crossing_off, CROSS_S, CROSS_S - 15e-12)


def test_each_pair_is_late_by_unit_0_delay_and_its_own_offset():
    switching = response.switching_from_step(cell_step())
    for pair in (0, 5, 9, 20, 34):
        print(f"pair {pair}: late {switching.late_on_s[pair] * 1e12:.1f} ps on, "
              f"{switching.late_off_s[pair] * 1e12:.1f} ps off")
    assert switching.late_on_s[0] == pytest.approx(UNIT_DELAY_ON_S, abs=TIGHT)
    assert switching.late_off_s[0] == pytest.approx(UNIT_DELAY_OFF_S, abs=TIGHT)
    assert switching.late_on_s[20] == pytest.approx(UNIT_DELAY_ON_S, abs=TIGHT)
    assert switching.late_on_s[5] == pytest.approx(UNIT_DELAY_ON_S + 20e-12, abs=TIGHT)
    assert switching.late_off_s[5] == pytest.approx(UNIT_DELAY_OFF_S - 10e-12, abs=TIGHT)
    assert switching.late_on_s[9] == pytest.approx(UNIT_DELAY_ON_S - 20e-12, abs=TIGHT)
    assert switching.late_off_s[9] == pytest.approx(UNIT_DELAY_OFF_S + 30e-12, abs=TIGHT)
    assert switching.late_on_s[34] == pytest.approx(UNIT_DELAY_ON_S + 10e-12, abs=TIGHT)
    assert switching.late_off_s[34] == pytest.approx(UNIT_DELAY_OFF_S - 5e-12, abs=TIGHT)


def test_units_take_unit_0_glitch_whatever_their_offset():
    # Glitch is the charge less the unit's current times unit 0's own delay
    switching = response.switching_from_step(cell_step())
    print(f"unit glitch {switching.glitch_on_p_c[9] * 1e15:+.3f} and {switching.glitch_off_p_c[9] * 1e15:+.3f} fC "
          f"on OUTP, {switching.glitch_on_n_c[9] * 1e15:+.3f} and {switching.glitch_off_n_c[9] * 1e15:+.3f} on OUTN")
    for pair in (0, 5, 9, 31):
        assert switching.glitch_on_p_c[pair] == pytest.approx(-36e-15 + UNIT * UNIT_DELAY_ON_S, abs=TIGHT)
        assert switching.glitch_off_p_c[pair] == pytest.approx(40e-15 - UNIT * UNIT_DELAY_OFF_S, abs=TIGHT)
        assert switching.glitch_on_n_c[pair] == pytest.approx(36.5e-15 - UNIT * UNIT_DELAY_ON_S, abs=TIGHT)
        assert switching.glitch_off_n_c[pair] == pytest.approx(-40.5e-15 + UNIT * UNIT_DELAY_OFF_S, abs=TIGHT)


def test_each_binary_cell_takes_its_own_glitch():
    switching = response.switching_from_step(cell_step())
    late_on = UNIT_DELAY_ON_S + 10e-12
    late_off = UNIT_DELAY_OFF_S - 5e-12
    print(f"bit 2: glitch {switching.glitch_on_p_c[34] * 1e15:+.4f} fC on, bit 0 "
          f"{switching.glitch_on_p_c[32] * 1e15:+.4f} fC")
    assert switching.glitch_on_p_c[34] == pytest.approx(4.5e-15 + 4e-6 * late_on, abs=TIGHT)
    assert switching.glitch_off_p_c[34] == pytest.approx(-2e-15 - 4e-6 * late_off, abs=TIGHT)
    assert switching.glitch_on_n_c[34] == pytest.approx(-1e-15 - 4e-6 * late_on, abs=TIGHT)
    assert switching.glitch_off_n_c[34] == pytest.approx(2.5e-15 + 4e-6 * late_off, abs=TIGHT)
    assert switching.glitch_on_p_c[32] == pytest.approx(1.5e-15 + 1e-6 * UNIT_DELAY_ON_S, abs=TIGHT)


def test_toggled_pairs_carry_their_own_charges():
    switching = response.switching_from_step(cell_step())
    units_on = np.zeros((6, 32), bool)
    binary_on = np.zeros((6, 5), bool)
    units_on[1, 5] = True
    units_on[2, 9] = True
    binary_on[4, 2] = True
    outp, outn = model.switching_currents(switching, np.full(32, UNIT), BINARY, units_on, binary_on)
    charge_p, charge_n = outp * PRODUCT.period_s, outn * PRODUCT.period_s
    print("OUTP charge a period, fC: " + " ".join(f"{value * 1e15:+.3f}" for value in charge_p))
    print("OUTN charge a period, fC: " + " ".join(f"{value * 1e15:+.3f}" for value in charge_n))

    # Unit 5 turns on in period 1, then off as unit 9 turns on, and unit 9 turns off in period 3
    # A pair that turns on later delivers less to OUTP, one that turns off later more
    on_5 = -36e-15 - UNIT * 20e-12
    off_5 = 40e-15 - UNIT * 10e-12
    on_9 = -36e-15 + UNIT * 20e-12
    off_9 = 40e-15 + UNIT * 30e-12
    assert charge_p[1] == pytest.approx(on_5, abs=TIGHT)
    assert charge_p[2] == pytest.approx(off_5 + on_9, abs=TIGHT)
    assert charge_p[3] == pytest.approx(off_9, abs=TIGHT)
    assert charge_n[1] == pytest.approx(36.5e-15 + UNIT * 20e-12, abs=TIGHT)
    assert charge_n[3] == pytest.approx(-40.5e-15 - UNIT * 30e-12, abs=TIGHT)

    # Bit 2 turns on in period 4 and off in period 5 with its own measured charges
    assert charge_p[4] == pytest.approx(4.5e-15, abs=TIGHT)
    assert charge_n[4] == pytest.approx(-1e-15, abs=TIGHT)
    assert charge_p[5] == pytest.approx(-2e-15, abs=TIGHT)
    assert charge_n[5] == pytest.approx(2.5e-15, abs=TIGHT)
    assert charge_p[0] == 0 and charge_n[0] == 0


@pytest.mark.parametrize("excess", [(6e-15, -5e-15, -6.5e-15, 5.5e-15), (-4e-15, 3e-15, 4e-15, -3e-15)])
def test_group_excess_grows_with_the_square_of_the_net_step(excess):
    flat = model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, group=excess, group_units=8, unit_a=UNIT)
    units_on = np.zeros((6, 32), bool)
    units_on[1, :8] = True
    units_on[2, :4] = True
    units_on[3, :5] = True
    binary_on = np.zeros((6, 5), bool)
    outp, outn = model.switching_currents(flat, np.full(32, UNIT), BINARY, units_on, binary_on)
    charge_p, charge_n = outp * PRODUCT.period_s, outn * PRODUCT.period_s
    print("group excess " + " ".join(f"{value * 1e15:+g}" for value in excess) + " fC; OUTP a period: "
          + " ".join(f"{value * 1e15:+.4f}" for value in charge_p))

    # Eight units on take the whole excess, four off take 12/56 of the turn-off one, one unit none
    assert charge_p[1] == pytest.approx(excess[0], abs=TIGHT)
    assert charge_n[1] == pytest.approx(excess[2], abs=TIGHT)
    assert charge_p[2] == pytest.approx(excess[1] * 12 / 56, abs=TIGHT)
    assert charge_n[2] == pytest.approx(excess[3] * 12 / 56, abs=TIGHT)
    assert charge_p[3] == pytest.approx(0.0, abs=TIGHT)
    assert charge_p[4] == pytest.approx(excess[1] * 20 / 56, abs=TIGHT)


def test_group_excess_is_the_group_charge_less_its_units_own():
    step = cell_step()
    step.group = response.Step(8 * UNIT, 480e-6, 736e-6, -300e-15, 310e-15, 305e-15, -312e-15)
    switching = response.switching_from_step(step)
    own_on = 8 * (-36e-15)
    own_off = 8 * 40e-15
    print(f"group excess {[round(value * 1e15, 4) for value in switching.group]} fC")
    assert switching.group[0] == pytest.approx(-300e-15 - own_on, abs=TIGHT)
    assert switching.group[1] == pytest.approx(310e-15 - own_off, abs=TIGHT)
    assert switching.group[2] == pytest.approx(305e-15 - 8 * 36.5e-15, abs=TIGHT)
    assert switching.group[3] == pytest.approx(-312e-15 + 8 * 40.5e-15, abs=TIGHT)
    assert switching.unit_a == UNIT and switching.group_units == 8


def test_group_members_carry_their_own_delays():
    # Unit 17 turns on 20 ps late and off 12 ps early, unit 22 on 10 ps early; unit 15 and unit 24
    # lie outside the group, so their offsets must not reach its excess
    step = cell_step()
    step.crossing_on_s[17] += 20e-12
    step.crossing_off_s[17] -= 12e-12
    step.crossing_on_s[22] -= 10e-12
    step.crossing_on_s[15] += 40e-12
    step.crossing_off_s[24] += 40e-12
    step.group = response.Step(8 * UNIT, 480e-6, 736e-6, -300e-15, 310e-15, 305e-15, -312e-15)
    switching = response.switching_from_step(step)
    print(f"group excess with offset members {[round(value * 1e15, 4) for value in switching.group]} fC")

    # A member that turns on late delivers less of its own current in the group's period
    assert switching.group[0] == pytest.approx(-300e-15 - (8 * -36e-15 - UNIT * 10e-12), abs=TIGHT)
    assert switching.group[1] == pytest.approx(310e-15 - (8 * 40e-15 - UNIT * 12e-12), abs=TIGHT)
    assert switching.group[2] == pytest.approx(305e-15 - (8 * 36.5e-15 + UNIT * 10e-12), abs=TIGHT)
    assert switching.group[3] == pytest.approx(-312e-15 - (8 * -40.5e-15 + UNIT * 12e-12), abs=TIGHT)


def test_steps_of_one_unit_or_less_take_no_group_share():
    flat = model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, group=(6e-15, -5e-15, -6.5e-15, 5.5e-15), group_units=8,
                           unit_a=UNIT)
    units_on = np.zeros((5, 32), bool)
    binary_on = np.zeros((5, 5), bool)
    binary_on[1, 4] = True
    binary_on[2, :] = True
    units_on[3, 0] = True
    outp, outn = model.switching_currents(flat, np.full(32, UNIT), BINARY, units_on, binary_on)
    charge_p, charge_n = outp * PRODUCT.period_s, outn * PRODUCT.period_s
    print("half a unit on, 31/32 of a unit, one unit on and off: OUTP "
          + " ".join(f"{value * 1e15:+.4f}" for value in charge_p) + " fC")
    assert np.all(charge_p == 0) and np.all(charge_n == 0)


def test_broken_group_terms_fail():
    with pytest.raises(ModelError, match="four numbers"):
        model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, group=(1e-15, np.nan, 0.0, 0.0))
    with pytest.raises(ModelError, match="can't scale"):
        model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, group_units=1)


def test_broken_cell_steps_fail():
    print("four binary steps, 36 turn-off crossings, a NaN crossing, a pair 2 ns early")
    step = cell_step()
    step.binary = step.binary[:4]
    with pytest.raises(ModelError, match="4 binary steps"):
        response.switching_from_step(step)
    step = cell_step()
    step.crossing_off_s = step.crossing_off_s[:36]
    with pytest.raises(ModelError, match="crossing_off_s holds 36"):
        response.switching_from_step(step)
    step = cell_step()
    step.crossing_on_s[12] = np.nan
    with pytest.raises(ModelError, match="not a number"):
        response.switching_from_step(step)
    step = cell_step()
    step.crossing_on_s[7] -= 2e-9
    with pytest.raises(ModelError, match="pair 7 settles"):
        response.switching_from_step(step)


def test_switching_terms_broadcast_and_refuse_wrong_lengths():
    print("one value for every pair, then 36 values")
    switching = model.Switching(1e-9, 1.2e-9, 0.0, 0.0, 0.0, 0.0)
    assert switching.late_off_s.shape == (37,)
    assert np.all(switching.late_off_s == 1.2e-9)
    with pytest.raises(ModelError, match="36 values"):
        model.Switching(np.full(36, 1e-9), 1e-9, 0, 0, 0, 0)


# Isolation tail

TAIL_C = 0.27e-15
TAIL_START_S = -0.5e-9
PERIOD = PRODUCT.period_s


def unit_tail(limit=1.3e-15):
    """A tail on unit 0 alone, so that each side's sum is that unit's."""
    weights = np.zeros(37)
    weights[0] = 1.0
    return model.Tail(TAIL_C, TAIL_START_S, limit, weights)


def test_periods_off_count_from_each_turn_off_and_wrap_round():
    off = np.array([[False], [True], [True], [True], [False], [True]])
    count = model.periods_off(off)[:, 0]
    print(f"off {off[:, 0].astype(int)} counts {count}")
    assert list(count) == [0, 1, 2, 3, 0, 1]
    assert list(model.periods_off(np.array([[True], [True], [False]]))[:, 0]) == [1, 2, 0]


def test_tail_draws_its_log_beyond_the_first_period_and_returns_it_at_turn_on():
    off = np.zeros((8, 37), bool)
    off[1:5, 0] = True
    charges = model.tail_charges(unit_tail(), off)
    first = PERIOD - TAIL_START_S
    expected = [TAIL_C * math.log((j * PERIOD - TAIL_START_S) / ((j - 1) * PERIOD - TAIL_START_S)) for j in (2, 3, 4)]
    print(f"tail {np.round(charges * 1e18, 3)} aC, expected {np.round(np.array(expected) * 1e18, 3)} aC")
    assert charges[1] == 0.0
    assert charges[2:5] == pytest.approx(expected, abs=TIGHT)
    assert charges[5] == pytest.approx(-TAIL_C * math.log((4 * PERIOD - TAIL_START_S) / first), abs=TIGHT)
    assert np.sum(charges) == pytest.approx(0.0, abs=TIGHT)


def test_tail_stops_at_its_limit():
    off = np.zeros((400, 37), bool)
    off[1:300, 0] = True
    charges = model.tail_charges(unit_tail(limit=0.5e-15), off)
    print(f"drawn {np.sum(charges[:300]) * 1e15:.4f} fC, returned {charges[300] * 1e15:.4f} fC")
    assert np.sum(charges[:300]) == pytest.approx(0.5e-15, abs=TIGHT)
    assert charges[300] == pytest.approx(-0.5e-15, abs=TIGHT)


def test_tail_of_an_nrz_sequence_follows_a_full_scale_step():
    dac = model.Dac(cells())
    codes = np.array([0] * 4 + [1023] * 6 + [0] * 6)
    tail = model.Tail(TAIL_C, TAIL_START_S, 1.3e-15, np.ones(37))
    plain = model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    tailed = model.Switching(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, tail=tail)
    difference = model.output_sequence(dac, codes, False, tailed)[0] - model.output_sequence(dac, codes, False, plain)[0]

    # The 36 cells of code 1023 turn onto OUTP after ten periods off, their OUTN sides then tail for six
    returned = 36 * TAIL_C * math.log((10 * PERIOD - TAIL_START_S) / (PERIOD - TAIL_START_S)) / PERIOD
    returned_n = 36 * TAIL_C * math.log((6 * PERIOD - TAIL_START_S) / (PERIOD - TAIL_START_S)) / PERIOD
    second = 36 * TAIL_C * math.log((2 * PERIOD - TAIL_START_S) / (PERIOD - TAIL_START_S)) / PERIOD
    print(f"OUTP less OUTN moved by {np.round(difference * 1e9, 2)} nA; return {-returned * 1e9:.2f} nA, "
          f"second period {-second * 1e9:.2f} nA")
    assert difference[4] == pytest.approx(-returned, rel=1e-9)
    assert difference[5] == pytest.approx(-second, rel=1e-9)
    assert difference[10] == pytest.approx(returned_n, rel=1e-9)
    assert np.sum(difference) == pytest.approx(0.0, abs=1e-15)


def test_broken_tails_fail():
    print("a tail of no charge, a start a whole period late, 36 weights")
    with pytest.raises(ModelError, match="no drain recharging"):
        model.Tail(0.0, 0.0, 1e-15, np.ones(37))
    with pytest.raises(ModelError, match="half a period after"):
        model.Tail(TAIL_C, PERIOD, 1e-15, np.ones(37))
    with pytest.raises(ModelError, match="a period before"):
        model.Tail(TAIL_C, -1.5 * PERIOD, 1e-15, np.ones(37))
    with pytest.raises(ModelError, match="36 weights"):
        model.Tail(TAIL_C, 0.0, 1e-15, np.ones(36))


def test_turn_on_onto_outp_is_referred_to_one_period_off():
    step = cell_step()
    step.group = response.Step(8 * UNIT, 480e-6, 736e-6, 0.0, 0.0, 0.0, 0.0)
    step.tail = unit_tail()
    plain = response.switching_from_step(cell_step_with_group(step))
    members = slice(16, 24)
    own = np.sum(plain.glitch_on_p_c[members] - UNIT * plain.late_on_s[members])
    step.group.charge_on_c = own + 8 * 1.2e-15
    switching = response.switching_from_step(step)
    limit = response.TAIL_LIMIT_RATIO * step.tail.charge_c
    print(f"limit {switching.tail.limit_c * 1e15:.4f} fC, unit 0 turn-on {plain.glitch_on_p_c[0] * 1e15:.3f} -> "
          f"{switching.glitch_on_p_c[0] * 1e15:.3f} fC, group excess {switching.group}")
    assert switching.tail.limit_c == pytest.approx(limit, abs=TIGHT)
    assert switching.glitch_on_p_c[0] == pytest.approx(plain.glitch_on_p_c[0] + limit, abs=TIGHT)
    assert switching.glitch_on_p_c[33] == pytest.approx(plain.glitch_on_p_c[33], abs=TIGHT)

    # The group keeps what its turn-on moves beyond the referred one, the nominal case none
    assert switching.group[0] == pytest.approx(8 * (1.2e-15 - limit), abs=TIGHT)
    step.group.charge_on_c = own + 8 * limit
    assert response.switching_from_step(step).group[0] == pytest.approx(0.0, abs=TIGHT)


def cell_step_with_group(step):
    """The same step without its tail, for the terms before the turn-on is referred."""
    return response.CellStep(step.unit, step.binary, step.crossing_on_s, step.crossing_off_s,
                             step.unit_crossing_on_s, step.unit_crossing_off_s, step.group)


# Return to zero

def rtz_terms(start=-130e-15, returned=28e-15, floor=(10e-15, 12e-15)):
    """RTZ terms with unit 0's figures on every unit and binary cells in proportion to their current."""
    scale = np.concatenate([np.ones(32), BINARY / UNIT])
    return model.ReturnToZero(start * scale, start * scale, returned * scale, returned * scale, *floor)


def test_rtz_period_holds_half_the_settled_current_its_start_and_the_return_before():
    dac = model.Dac(cells())
    terms = rtz_terms()
    codes = np.array([0, 0, 32, 0, 0])
    outp = model.output_sequence(dac, codes, False, terms)[1]
    print(f"OUTP {np.round(outp * 1e6, 4)} uA")
    assert outp[1] == pytest.approx(10e-15 / PERIOD, abs=1e-15)
    assert outp[2] == pytest.approx((UNIT * PERIOD / 2 - 130e-15 + 10e-15) / PERIOD, abs=1e-15)
    assert outp[3] == pytest.approx((28e-15 + 10e-15) / PERIOD, abs=1e-15)
    assert outp[4] == pytest.approx(outp[1], abs=1e-15)


def test_rtz_sample_depends_on_its_own_code_and_the_one_before_alone():
    dac = model.Dac(cells({3: 0.01}))
    terms = rtz_terms()
    first = model.output_sequence(dac, np.array([5, 700, 300, 300, 900]), True, terms)[0]
    second = model.output_sequence(dac, np.array([1000, 700, 300, 300, 900]), True, terms)[0]
    print(f"samples after 700, 300, 300: {np.round(first[2:4] * 1e6, 4)} and {np.round(second[2:4] * 1e6, 4)} uA")
    assert first[2:] == pytest.approx(second[2:], abs=1e-15)


def test_broken_rtz_terms_fail():
    print("36 start charges, a NaN return, a NaN floor")
    with pytest.raises(ModelError, match="36 values"):
        model.ReturnToZero(np.zeros(36), 0.0, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(ModelError, match="return_n_c"):
        model.ReturnToZero(0.0, 0.0, 0.0, np.full(37, np.nan), 0.0, 0.0)
    with pytest.raises(ModelError, match="floor"):
        model.ReturnToZero(0.0, 0.0, 0.0, 0.0, np.nan, 0.0)
