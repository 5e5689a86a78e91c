"""Bench figures from synthetic records"""

import numpy as np
import pytest

from maitrim import post, stimulus
from maitrim.measure import MeasureError


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def staircase(time, edges, levels, start):
    value = np.full_like(time, start)
    for edge, level in zip(edges, levels):
        value[time >= edge] = level
    return value


def function_record(folder, bump_p=0.0, bump_n=0.0):
    codes = np.array(stimulus.ramp_codes() + stimulus.sine_codes(), float)
    time = np.arange(0, post.switch_edge(len(codes) + 1) + 5e-9, 0.05e-9)
    edges = [post.switch_edge(n) for n in range(len(codes))]
    outp = staircase(time, edges, codes * 1e-6, 0.0)
    outn = staircase(time, edges, (post.ARRAY_UA - codes) * 1e-6, post.ARRAY_UA * 1e-6)
    outp[time >= edges[40]] += bump_p
    outn[time >= edges[90]] += bump_n
    write(folder / "function.txt", {"time": time, "i(vsensep)": outp, "i(vsensen)": outn})


def test_function_ideal_record_has_no_error(tmp_path):
    function_record(tmp_path)
    figures = post.function_figures(tmp_path)
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fit_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reset_outp_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fs_outp_ua"] == pytest.approx(1023.0)


@pytest.mark.parametrize("bump_p, bump_n", [(1.5e-6, 0.5e-6), (0.5e-6, -1.5e-6)])
def test_function_error_takes_worse_output_in_both_orders(tmp_path, bump_p, bump_n):
    function_record(tmp_path, bump_p, bump_n)
    assert post.function_figures(tmp_path)["error_lsb"] == pytest.approx(1.5, abs=1e-6)


def test_function_record_one_cycle_late_is_caught(tmp_path):
    codes = np.array(stimulus.ramp_codes() + stimulus.sine_codes(), float)
    time = np.arange(0, post.switch_edge(len(codes) + 2), 0.05e-9)
    edges = [post.switch_edge(n + 1) for n in range(len(codes))]
    outp = staircase(time, edges, codes * 1e-6, 0.0)
    outn = staircase(time, edges, (post.ARRAY_UA - codes) * 1e-6, post.ARRAY_UA * 1e-6)
    write(tmp_path / "function.txt", {"time": time, "i(vsensep)": outp, "i(vsensen)": outn})
    assert post.function_figures(tmp_path)["error_lsb"] > 10


def print_table(path, columns):
    """Write vectors as ngspice's print writes them to a file."""
    names = list(columns)
    lines = ["                                Constant values", "-" * 80, "Index   " + "  ".join(names), "-" * 80]
    for index in range(len(columns[names[0]])):
        lines.append("\t".join([str(index)] + [f"{columns[name][index]:.10e}" for name in names]) + "\t")
    path.write_text("\n".join(lines) + "\n")


def trim_record(folder, error=0.0, load=260.0, supply=3.3):
    gains = np.array([96 / (112 - k) for k in range(32)])
    currents = post.FULL_SCALE_A * (1 + error) * gains
    print_table(folder / "load.txt", {"load": [supply, supply - load * 1e-3]})
    print_table(folder / "trim.txt", {"current": currents, "voltage": supply - load * currents})
    return currents


def test_trim_finds_load_and_corrects_a_high_part(tmp_path):
    currents = trim_record(tmp_path, error=0.08, load=286.0)
    true, tester, load = post.trim_table(tmp_path)
    assert load == pytest.approx(286.0, rel=1e-6)
    assert np.allclose(tester, currents, rtol=1e-6)
    figures = post.trim_figures(tmp_path)
    assert figures["fs_untrimmed_error_pct"] == pytest.approx(8.0, rel=1e-6)
    assert abs(figures["fs_trimmed_error_pct"]) < 1.0
    assert figures["trim_code"] < 16


def test_trim_corrects_a_low_part_upwards(tmp_path):
    trim_record(tmp_path, error=-0.10)
    figures = post.trim_figures(tmp_path)
    assert figures["trim_code"] > 16
    assert abs(figures["fs_trimmed_error_pct"]) < 1.0
    assert figures["correctable_low_pct"] < -15 < 15 < figures["correctable_high_pct"]


def test_trim_refuses_an_implausible_load(tmp_path):
    trim_record(tmp_path, load=5.0)
    with pytest.raises(MeasureError, match="load"):
        post.trim_table(tmp_path)


def test_trim_refuses_a_short_table(tmp_path):
    trim_record(tmp_path)
    text = (tmp_path / "trim.txt").read_text().splitlines()
    (tmp_path / "trim.txt").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasureError, match="rows"):
        post.trim_table(tmp_path)


def test_post_fails_on_missing_record(tmp_path, capsys):
    assert post.main(["step", str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


def step_clock(grid):
    """Time points over the step record and a 1.2 V clock on them."""
    time = np.arange(0, post.switch_edge(len(stimulus.step_codes())) + 5e-9, grid)
    phase = (time - post.FIRST_RISE) % post.PERIOD
    return time, np.where((time >= post.FIRST_RISE) & (phase < post.PERIOD / 2), 1.2, 0.0)


def test_step_figures_from_known_exponentials(tmp_path):
    codes = stimulus.step_codes()
    time, clock = step_clock(0.02e-9)
    outp = np.zeros_like(time)
    level = 0.0
    for index, code in enumerate(codes):
        edge = post.switch_edge(index)
        tau = 0.4e-9 if {codes[index - 1], code} == {0, 1023} else 0.2e-9
        after = time >= edge
        outp[after] = code * 1e-6 + (level - code * 1e-6) * np.exp(-(time[after] - edge) / tau)
        level = code * 1e-6
    supply = np.full_like(time, 3.3)
    columns = {"time": time, "i(vsensep)": outp, "i(vsensen)": 1.055e-3 - outp, "v(clk)": clock, "v(avdd)": supply,
               "v(outp)": supply - 250 * outp, "v(outn)": supply - 250 * (1.055e-3 - outp)}

    # Lift OUTN 40 mV above the supply for 0.1 ns after the full-scale rise, and OUTP 25 mV after the fall
    rise = codes.index(1023)
    for name, index, lift in (("v(outn)", rise, 0.040), ("v(outp)", rise + 1, 0.025)):
        spike = (time > post.switch_edge(index)) & (time < post.switch_edge(index) + 0.1e-9)
        columns[name] = np.where(spike, 3.3 + lift, columns[name])
    for name in [f"v(xh.xdac.xarray.s{i})" for i in range(32)] + [f"v(xh.xdac.xarray.sb{i})" for i in range(5)]:
        columns[name] = np.full_like(time, 1.8)
    columns["v(xh.xdac.xarray.s7)"] = np.where(time > post.switch_edge(3), 1.2, 1.8)
    write(tmp_path / "step.txt", columns)
    figures = post.step_figures(tmp_path)

    # The 1 uA carry never leaves the 1.023 uA band, the full-scale step settles in tau ln(1000)
    assert figures["settle_ns"] == 0.0
    assert figures["settle_full_ns"] == pytest.approx(0.4 * np.log(1023 / 1.023), abs=0.05)
    assert figures["s_min_v"] == pytest.approx(1.2)
    print(f"peak above the supply {figures['peak_mv']:.2f} mV")
    assert figures["peak_mv"] == pytest.approx(40.0)


def test_step_peak_takes_the_higher_output_in_both_orders(tmp_path):
    codes = stimulus.step_codes()
    time, clock = step_clock(0.05e-9)
    outp = np.zeros_like(time)
    for index, code in enumerate(codes):
        outp[time >= post.switch_edge(index)] = code * 1e-6
    late = time > post.switch_edge(codes.index(1023))
    for high, low in (("v(outp)", "v(outn)"), ("v(outn)", "v(outp)")):
        columns = {"time": time, "i(vsensep)": outp, "i(vsensen)": 1.055e-3 - outp, "v(clk)": clock,
                   "v(avdd)": np.full_like(time, 3.0), high: np.where(late, 3.06, 2.9), low: np.where(late, 3.01, 2.9)}
        for name in [f"v(xh.xdac.xarray.s{i})" for i in range(32)] + [f"v(xh.xdac.xarray.sb{i})" for i in range(5)]:
            columns[name] = np.full_like(time, 1.8)
        write(tmp_path / "step.txt", columns)
        peak = post.step_figures(tmp_path)["peak_mv"]
        print(f"{high} highest: peak {peak:.2f} mV")
        assert peak == pytest.approx(60.0)
