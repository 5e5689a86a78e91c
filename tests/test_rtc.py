"""RTC rule tests."""

import pytest

from maitrim.rtc import PERIOD, RtcEncoder, lfsr_step, selected_units, unit_mask

# Seed whose three low bits give the first new pointer 6 on an 8-unit ring
SEED_RING8 = 0xACE6


def units_on(output):
    return [unit for unit in range(32) if output.unit_on >> unit & 1]


def test_paper_sequence_ring8():
    encoder = RtcEncoder(units=8, seed=SEED_RING8)
    expected = {
        7: [0, 1, 2, 3, 4, 5, 6],
        4: [0, 1, 2, 3],
        5: [0, 1, 2, 3, 4],
        2: [0, 1],
    }
    for count in (7, 4, 5, 2):
        output = encoder.encode(count << 5)
        print(f"count {count} selects {units_on(output)}")
        assert units_on(output) == expected[count]
    output = encoder.encode(6 << 5)
    print(f"count 6 selects {units_on(output)}")
    assert encoder.pointer == 6
    assert units_on(output) == [0, 1, 2, 3, 6, 7]
    assert selected_units(6, 6, 8) == [6, 7, 0, 1, 2, 3]


def test_full_scale_leaves_one_unit_off():
    encoder = RtcEncoder()
    for sample in range(200):
        output = encoder.encode(1023)
        assert bin(output.unit_on).count("1") == 31
        assert output.bin_on == 0b11111
    assert unit_mask(31, 5, 32) == 0xFFFFFFFF & ~(1 << 4)


def test_lsbs_pass_through():
    encoder = RtcEncoder()
    assert encoder.encode(0b00011_10110).bin_on == 0b10110
    assert bin(encoder.encode(0b00011_10110).unit_on).count("1") == 3


def test_lfsr_full_period_never_zero():
    state = seed = 0xACE1
    seen = set()
    for step in range(65535):
        seen.add(state)
        state = lfsr_step(state)
        assert state != 0
    print(f"{len(seen)} distinct states, back to the seed: {state == seed}")
    assert state == seed
    assert len(seen) == 65535


def test_lfsr_rejects_zero():
    with pytest.raises(ValueError):
        lfsr_step(0)
    with pytest.raises(ValueError):
        RtcEncoder(seed=0)


def pointer_after(encoder):
    encoder.encode(1 << 5)
    return encoder.pointer


def test_pointer_holds_one_period():
    encoder = RtcEncoder()
    pointers = [pointer_after(encoder) for sample in range(4 * PERIOD)]
    print(f"pointers {pointers}")
    for start in range(0, len(pointers), PERIOD):
        assert len(set(pointers[start:start + PERIOD])) == 1
    assert pointers[0] == 0
    assert pointers[PERIOD] == 0xACE1 % 32


def test_test_mode_exit_restarts_period():
    encoder = RtcEncoder()
    for sample in range(PERIOD + 2):
        encoder.encode(3 << 5)
    held = encoder.pointer
    lfsr = encoder.lfsr

    output = encoder.encode(1023, test_en=True, test_sel=17)
    assert output.unit_on == 1 << 17
    assert output.bin_on == 0

    pointers = [pointer_after(encoder) for sample in range(PERIOD + 1)]
    print(f"held {held}, after test mode {pointers}")
    assert pointers[:PERIOD] == [held] * PERIOD
    assert pointers[PERIOD] == lfsr % 32


def test_thermometer_mode_starts_at_unit_zero():
    encoder = RtcEncoder()
    for sample in range(PERIOD + 1):
        encoder.encode(2 << 5)
    assert encoder.pointer != 0
    lfsr = encoder.lfsr
    output = encoder.encode(5 << 5, rtc_en=False)
    assert output.unit_on == 0b11111
    assert encoder.lfsr == lfsr
    assert [pointer_after(encoder) for sample in range(PERIOD)] == [0] * PERIOD


def test_reset_restores_seed_and_pointer():
    encoder = RtcEncoder(units=8, seed=SEED_RING8)
    for sample in range(PERIOD + 2):
        encoder.encode(4 << 5)
    encoder.reset()
    assert (encoder.pointer, encoder.count, encoder.lfsr) == (0, 0, SEED_RING8)


def test_out_of_range_inputs_fail():
    encoder = RtcEncoder(units=8)
    with pytest.raises(ValueError):
        encoder.encode(256)
    with pytest.raises(ValueError):
        encoder.encode(0, test_en=True, test_sel=8)
    with pytest.raises(ValueError):
        RtcEncoder(units=12)
