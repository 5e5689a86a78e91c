"""Bench stimulus files against their generator"""

import pytest

from maitrim import stimulus


@pytest.mark.parametrize("name", sorted(stimulus.SEQUENCES))
def test_committed_hex_matches_the_generator(tmp_path, name):
    path, count = stimulus.write_hex(name, tmp_path)
    print(f"{name}: {count} words")
    assert path.read_text() == (stimulus.CASES / f"{name}.hex").read_text()


def test_committed_breakpoints_match_the_generator(tmp_path):
    path, count = stimulus.write_steps(tmp_path)
    print(f"{count} breakpoints")
    assert path.read_text() == (stimulus.CASES / "function_steps.sp").read_text()


def test_breakpoints_lie_in_the_rtz_data_phases():
    nrz, rtz = len(stimulus.function_codes()), len(stimulus.rtz_function_codes())
    times = stimulus.function_steps()
    assert len(times) == 20 * rtz
    first_rise = stimulus.FIRST_RISE + (nrz + stimulus.LATENCY + 1) * stimulus.PERIOD
    assert min(times) > first_rise
    for time in times:
        phase = (time - stimulus.FIRST_RISE) % stimulus.PERIOD
        assert phase <= stimulus.PERIOD / 2 + 1e-15 or phase < 1e-15


def test_word_packs_the_mode_bits():
    assert stimulus.word(1023, rtc_en=1, rtz_en=1) == (1 << 17) | (1 << 16) | 1023
    with pytest.raises(ValueError):
        stimulus.word(1024)
