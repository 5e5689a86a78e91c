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


def function_record(folder, bump_p=0.0, bump_n=0.0, rtz_bump=0.0, tail=0.0, late=0):
    nrz, rtz = stimulus.function_codes(), stimulus.rtz_function_codes()
    codes = np.array(nrz + rtz, float)
    time = np.arange(0, post.switch_edge(len(codes) + 1 + late) + 5e-9, 0.05e-9)
    edges = [post.switch_edge(n + late) for n in range(len(codes))]
    outp = staircase(time, edges, codes * 1e-6, 0.0)
    outn = staircase(time, edges, (post.ARRAY_UA - codes) * 1e-6, post.ARRAY_UA * 1e-6)
    outp[time >= edges[40]] += bump_p
    outn[time >= edges[90]] += bump_n
    outp[time >= edges[len(nrz) + 5]] += rtz_bump

    # A tail on OUTN through period 60 alone
    outn[(time >= edges[60]) & (time < edges[61])] += tail
    write(folder / "function.txt", {"time": time, "i(vsensep)": outp, "i(vsensen)": outn})


def test_function_ideal_record_has_no_error(tmp_path):
    function_record(tmp_path)
    figures = post.function_figures(tmp_path)
    for name in ("error_lsb", "fit_error_lsb", "rtz_error_lsb", "rtz_fit_error_lsb", "tail_ua"):
        assert figures[name] == pytest.approx(0.0, abs=1e-6), name
    assert figures["reset_outp_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fs_outp_ua"] == pytest.approx(1023.0)
    assert figures["rtz_fs_outp_ua"] == pytest.approx(1023.0)


@pytest.mark.parametrize("bump_p, bump_n", [(1.5e-6, 0.5e-6), (0.5e-6, -1.5e-6)])
def test_function_error_takes_worse_output_in_both_orders(tmp_path, bump_p, bump_n):
    function_record(tmp_path, bump_p, bump_n)
    figures = post.function_figures(tmp_path)
    assert figures["error_lsb"] == pytest.approx(1.5, abs=1e-6)
    assert figures["rtz_error_lsb"] == pytest.approx(max(abs(bump_p), abs(bump_n)) * 1e6, abs=1e-6)


def test_function_modes_are_judged_apart(tmp_path):
    function_record(tmp_path, rtz_bump=2.5e-6)
    figures = post.function_figures(tmp_path)
    print(f"NRZ {figures['error_lsb']:.3f} LSB, RTZ {figures['rtz_error_lsb']:.3f} LSB")
    assert figures["error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["rtz_error_lsb"] == pytest.approx(2.5, abs=1e-6)


def test_function_tail_is_read_from_the_outputs_sum(tmp_path):
    function_record(tmp_path, tail=0.3e-6)
    figures = post.function_figures(tmp_path)
    assert figures["tail_ua"] == pytest.approx(0.3, abs=1e-6)
    assert figures["tail_period"] == 60


def test_function_record_one_cycle_late_is_caught(tmp_path):
    function_record(tmp_path, late=1)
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


AVDD = 3.3
GATES = ([f"v(xh.xdac.g{side}{i})" for i in range(32) for side in "pn"]
         + [f"v(xh.xdac.g{side}b{i})" for i in range(5) for side in "pn"])
SNODES = [f"v(xh.xdac.xarray.s{i})" for i in range(32)] + [f"v(xh.xdac.xarray.sb{i})" for i in range(5)]


def ramp(time, start, stop, low, high):
    """Linear move from low at start to high at stop, held outside."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def step_record(grid=0.02e-9, tau_full=0.4e-9, tau_rtz=0.5e-9):
    """Step record with known settling, ISO edges and switch gates in both modes."""
    nrz, rtz = stimulus.step_codes(), stimulus.rtz_step_codes()
    codes = nrz + rtz
    time = np.arange(0, post.switch_edge(len(codes)) + 5e-9, grid)
    phase = (time - post.FIRST_RISE) % post.PERIOD
    clock = np.where((time >= post.FIRST_RISE) & (phase < post.PERIOD / 2), 1.2, 0.0)
    outp = np.zeros_like(time)
    iso = np.full_like(time, AVDD)
    gate = np.zeros_like(time)

    # NRZ: exponential steps from each switching edge
    level = 0.0
    for index, code in enumerate(nrz):
        edge = post.switch_edge(index)
        tau = tau_full if {codes[index - 1], code} == {0, 1023} else 0.2e-9
        after = time >= edge
        outp[after] = code * 1e-6 + (level - code * 1e-6) * np.exp(-(time[after] - edge) / tau)
        level = code * 1e-6

    # RTZ: ISO down 0.5 ns after the edge, a gate moving at 1.5 ns, ISO up over 2 ns from
    # 10.5 ns and the data phase rising from ISO's 90% point
    for index in range(len(nrz), len(codes)):
        edge = post.switch_edge(index)
        phase_time = time - edge
        inside = (phase_time >= 0) & (phase_time < post.PERIOD)
        iso[inside] = np.where(phase_time[inside] < 10.5e-9,
                               ramp(phase_time[inside], 0.5e-9, 0.6e-9, AVDD, 0.0),
                               ramp(phase_time[inside], 10.5e-9, 12.5e-9, 0.0, AVDD))
        start = 1.0 if index % 2 else 0.0
        gate[inside] = ramp(phase_time[inside], 1.5e-9, 2.0e-9, start * AVDD, (1 - start) * AVDD)
        up = 10.5e-9 + 0.9 * 2e-9
        data = inside & (phase_time >= up)
        outp[inside] = 0.0
        outp[data] = codes[index] * 1e-6 * (1 - np.exp(-(phase_time[data] - up) / tau_rtz))
    outn = np.where(iso < AVDD, 0.0, 1.055e-3 - outp)
    outn[time < post.switch_edge(len(nrz))] = 1.055e-3 - outp[time < post.switch_edge(len(nrz))]
    supply = np.full_like(time, AVDD)
    columns = {"time": time, "i(vsensep)": outp, "i(vsensen)": outn, "v(clk)": clock, "v(avdd)": supply,
               "v(xh.xdac.iso)": iso, "v(xh.xdac.rz)": AVDD - iso, "v(outp)": supply - 250 * outp,
               "v(outn)": supply - 250 * outn}
    for name in SNODES:
        columns[name] = np.full_like(time, 1.8)
    for name in GATES:
        columns[name] = np.full_like(time, AVDD)
    columns[GATES[0]] = gate
    return columns, codes


def test_step_figures_from_known_exponentials(tmp_path):
    columns, codes = step_record()
    time = columns["time"]

    # Lift OUTN 40 mV above the supply for 0.1 ns after the full-scale rise, and OUTP 25 mV after the fall
    rise = codes.index(1023)
    for name, index, lift in (("v(outn)", rise, 0.040), ("v(outp)", rise + 1, 0.025)):
        spike = (time > post.switch_edge(index)) & (time < post.switch_edge(index) + 0.1e-9)
        columns[name] = np.where(spike, AVDD + lift, columns[name])
    columns["v(xh.xdac.xarray.s7)"] = np.where(time > post.switch_edge(3), 1.2, 1.8)
    write(tmp_path / "step.txt", columns)
    figures = post.step_figures(tmp_path)

    # The 1 uA carry never leaves the 1.023 uA band, the full-scale step settles in tau ln(1000)
    assert figures["settle_ns"] == 0.0
    assert figures["settle_full_ns"] == pytest.approx(0.4 * np.log(1023 / 1.023), abs=0.05)
    assert figures["s_min_v"] == pytest.approx(1.2)
    print(f"peak above the supply {figures['peak_mv']:.2f} mV")
    assert figures["peak_mv"] == pytest.approx(40.0)
    assert figures["peak_nrz_mv"] == pytest.approx(40.0)


def test_step_rtz_figures_from_known_edges(tmp_path):
    columns, codes = step_record()
    time = columns["time"]

    # Lift OUTP 30 mV above the supply as ISO rises into the last data phase at code 0
    edge = post.switch_edge(len(codes) - 1)
    spike = (time > edge + 11e-9) & (time < edge + 11.5e-9)
    columns["v(outp)"] = np.where(spike, AVDD + 0.030, columns["v(outp)"])
    write(tmp_path / "step.txt", columns)
    figures = post.step_figures(tmp_path)
    print({name: round(value, 4) for name, value in figures.items() if name.startswith(("rtz", "iso", "peak"))})

    # The gate leaves 10% at 1.55 ns, ISO is half down at 0.55 ns, up 10% at 10.7 ns
    assert figures["rtz_margin_fall_ns"] == pytest.approx(1.0, abs=0.03)
    assert figures["rtz_margin_rise_ns"] == pytest.approx(10.7 - 1.95, abs=0.05)
    assert figures["rtz_margin_ns"] == pytest.approx(1.0, abs=0.03)
    assert figures["rtz_settle_ns"] == pytest.approx(0.5 * np.log(1023 / 1.023), abs=0.05)
    assert figures["iso_fall_ns"] == pytest.approx(0.08, abs=0.01)
    assert figures["iso_rise_ns"] == pytest.approx(1.6, abs=0.02)
    assert figures["peak_rtz_mv"] == pytest.approx(30.0)


def test_step_gate_before_iso_gives_negative_margin(tmp_path):
    columns, codes = step_record()
    time = columns["time"]

    # Move the gate of one RTZ phase ahead of ISO's fall
    edge = post.switch_edge(len(stimulus.step_codes()) + 2)
    inside = (time >= edge) & (time < edge + post.PERIOD)
    columns[GATES[0]][inside] = ramp(time[inside] - edge, 0.2e-9, 0.7e-9, 0.0, AVDD)
    write(tmp_path / "step.txt", columns)
    assert post.step_figures(tmp_path)["rtz_margin_ns"] < 0


def test_step_peak_takes_the_higher_output_in_both_orders(tmp_path):
    columns, codes = step_record(grid=0.05e-9)
    time = columns["time"]
    late = (time > post.switch_edge(codes.index(1023))) & (time < post.switch_edge(len(stimulus.step_codes())))
    for high, low in (("v(outp)", "v(outn)"), ("v(outn)", "v(outp)")):
        columns[high] = np.where(late, AVDD + 0.06, 2.9)
        columns[low] = np.where(late, AVDD + 0.01, 2.9)
        write(tmp_path / "step.txt", columns)
        peak = post.step_figures(tmp_path)["peak_mv"]
        print(f"{high} highest: peak {peak:.2f} mV")
        assert peak == pytest.approx(60.0)


def test_step_record_without_iso_is_refused(tmp_path):
    columns, codes = step_record(grid=0.05e-9)
    del columns["v(xh.xdac.iso)"]
    write(tmp_path / "step.txt", columns)
    with pytest.raises(MeasureError, match="iso"):
        post.step_figures(tmp_path)
