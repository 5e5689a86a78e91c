"""RTC rule tests."""

from collections import Counter

import pytest

from maitrim.rtc import (
    DEFAULT_SEED,
    PERIOD,
    RING8_SEED,
    Output,
    RegisteredEncoder,
    RtcEncoder,
    first_pointer,
    lfsr_leap,
    lfsr_step,
    selected_units,
    unit_mask,
)


def units_on(output):
    return [unit for unit in range(32) if output.unit_on >> unit & 1]


def test_paper_sequence_ring8():
    encoder = RtcEncoder(units=8, seed=RING8_SEED)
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


def test_leap_takes_fresh_bits():
    for state in (0xACE1, 0x0001, 0x8000, 0xFFFF, 0x1234):
        assert lfsr_leap(state, 0) == state
        assert lfsr_leap(state, 1) == lfsr_step(state)
        assert lfsr_leap(state, 5) == lfsr_step(lfsr_step(lfsr_step(lfsr_step(lfsr_step(state)))))

        # The new low W bits are the W bits above the old ones
        assert lfsr_leap(state, 5) % 32 == state >> 5 & 31
        assert lfsr_leap(state, 3) % 8 == state >> 3 & 7


def test_ring8_seed_gives_pointer_6():
    assert first_pointer(RING8_SEED, 8) == 6

    # The seed of the single-step rule leads elsewhere under the leap
    assert first_pointer(0xACE6, 8) == 4
    assert first_pointer(DEFAULT_SEED, 32) == 7


def pointer_sequence(units, seed, steps):
    """Return the pointers of one whole LFSR sequence, the state leaping the given steps a period."""
    # Override the leap, so that steps=1 gives the rule of one step a period
    encoder = RtcEncoder(units=units, seed=seed)
    encoder.width = steps
    pointers = []
    states = set()

    # Pass the first period on pointer 0, then take one pointer a period
    for sample in range(PERIOD):
        encoder.encode(1 << 5)
    while True:
        for sample in range(PERIOD):
            encoder.encode(1 << 5)
        assert encoder.lfsr != 0
        states.add(encoder.lfsr)
        pointers.append(encoder.pointer)
        if encoder.lfsr == seed:
            break
    assert len(states) == len(pointers)
    return pointers


def successors(pointers):
    """Return the set of pointers that follow each pointer, round the sequence."""
    following = {}
    for pointer, successor in zip(pointers, pointers[1:] + pointers[:1]):
        following.setdefault(pointer, set()).add(successor)
    return following


def test_every_pointer_can_follow_every_pointer_ring32():
    pointers = pointer_sequence(32, DEFAULT_SEED, steps=5)
    following = successors(pointers)
    pairs = Counter(zip(pointers, pointers[1:] + pointers[:1]))
    counts = [len(following.get(pointer, ())) for pointer in range(32)]
    print(f"{len(pointers)} regenerations of 5 steps bring the LFSR back to its seed")
    print(f"distinct successors of pointers 0 to 31: {counts}")
    print(f"each pointer pair occurs {min(pairs.values())} to {max(pairs.values())} times in {len(pairs)} pairs")
    assert len(pointers) * 5 == 65535
    assert counts == [32] * 32
    assert len(pairs) == 32 * 32


def test_single_step_leaves_two_successors_ring32():
    pointers = pointer_sequence(32, DEFAULT_SEED, steps=1)
    counts = [len(successors(pointers)[pointer]) for pointer in range(32)]
    print(f"one step a period, distinct successors of pointers 0 to 31: {counts}")
    assert len(pointers) == 65535
    assert counts == [2] * 32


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

    # Bits 9 to 5 and then 14 to 10 of the seed 0xACE1
    assert pointers[PERIOD] == 7
    assert pointers[2 * PERIOD] == 11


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
    assert pointers[PERIOD] == lfsr_leap(lfsr, 5) % 32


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
    encoder = RtcEncoder(units=8, seed=RING8_SEED)
    for sample in range(PERIOD + 2):
        encoder.encode(4 << 5)
    encoder.reset()
    assert (encoder.pointer, encoder.count, encoder.lfsr) == (0, 0, RING8_SEED)


# Return-to-zero mode bit

def rtz_stream(encoder, samples):
    return [encoder.clock(*sample).rtz_on for sample in samples]


def test_rtz_follows_two_registers_mid_stream():
    encoder = RegisteredEncoder()
    pattern = [0, 0, 1, 1, 0, 1, 0, 0, 1, 0]
    samples = [(code, True, False, 0, rtz) for code, rtz in zip(range(37, 1023, 97), pattern)]
    outputs = rtz_stream(encoder, samples)
    print(f"rtz_en {pattern}, rtz_on {outputs}")
    assert outputs == [0, 0, 0, 1, 1, 0, 1, 0, 0, 1]


def test_rtz_leaves_selection_and_pointer_alone():
    plain = RegisteredEncoder()
    rtz = RegisteredEncoder()
    for index in range(6 * PERIOD):
        code = (index * 151) % 1024
        expected = plain.clock(code)
        actual = rtz.clock(code, rtz_en=index % 3 == 1)
        assert (actual.unit_on, actual.bin_on) == (expected.unit_on, expected.bin_on)
    assert (rtz.rule.pointer, rtz.rule.lfsr) == (plain.rule.pointer, plain.rule.lfsr)


def test_rtz_follows_rtz_en_in_test_mode():
    encoder = RegisteredEncoder()
    samples = [
        (1023, True, True, 3, 1),
        (1023, True, True, 9, 0),
        (512, False, True, 30, 1),
        (512, False, False, 0, 1),
        (0, True, False, 0, 0),
    ]
    outputs = [encoder.clock(*sample) for sample in samples + [(0, True, False, 0, 0)]]
    print("test mode outputs " + ", ".join(f"{output.unit_on:#x}/{output.rtz_on}" for output in outputs))
    assert [output.rtz_on for output in outputs] == [0, 1, 0, 1, 1, 0]
    assert [output.unit_on for output in outputs[1:4]] == [1 << 3, 1 << 9, 1 << 30]
    assert [output.bin_on for output in outputs[1:4]] == [0, 0, 0]
    assert outputs[4].unit_on == 0xFFFF


def test_rtz_clears_across_reset():
    encoder = RegisteredEncoder()
    before = rtz_stream(encoder, [(100, True, False, 0, 1)] * 3)
    encoder.reset()
    print(f"held sample after reset {encoder.sample}, output {encoder.output}")
    assert encoder.output.rtz_on == 0 and encoder.sample[4] is False

    # The first edge loads the cleared input register, the second the new sample
    after = rtz_stream(encoder, [(100, True, False, 0, 1)] * 3)
    print(f"rtz_on before reset {before}, after {after}")
    assert before == [0, 1, 1]
    assert after == [0, 1, 1]


def test_registers_delay_the_rule_by_one_sample():
    rule = RtcEncoder()
    encoder = RegisteredEncoder()
    samples = [((index * 89) % 1024, index % 11 < 8, index % 13 == 5, index % 32, index % 4 == 0)
               for index in range(60)]
    assert encoder.clock(*samples[0]) == Output(0, 0, 0)
    for previous, sample in zip(samples, samples[1:]):
        assert encoder.clock(*sample) == rule.encode(*previous)


def test_out_of_range_inputs_fail():
    encoder = RtcEncoder(units=8)
    with pytest.raises(ValueError):
        encoder.encode(256)
    with pytest.raises(ValueError):
        encoder.encode(0, test_en=True, test_sel=8)
    with pytest.raises(ValueError):
        RtcEncoder(units=12)
