"""Power bench reader and stimulus"""

import numpy as np
import pytest

from maitrim import power
from maitrim.measure import MeasureError

PERIOD = 20e-9
VDD = 3.3
DVDD = 1.2


def write_record(path, avdd, dvdd, cycles=6, points=200):
    """Square CLK from 10 ns on, with supply currents given as functions of time."""
    time = np.linspace(0, 10e-9 + cycles * PERIOD + 5e-9, (cycles + 1) * points)
    phase = ((time - 10e-9) % PERIOD) / PERIOD
    clock = np.where((time >= 10e-9) & (phase < 0.5), DVDD, 0.0)
    rows = np.column_stack([time, avdd(time), dvdd(time), clock])
    path.write_text("time i(vavdd) i(vdvdd) v(clk)\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))
    return path


def constant(amps):
    return lambda time: np.full_like(time, amps)


# Known answers

def test_constant_currents_give_known_power(tmp_path):
    print("constant 1.2 mA and 0.3 mA drawn")
    path = write_record(tmp_path / "power.txt", constant(-1.2e-3), constant(-0.3e-3))
    figures, window = power.power_figures(path, VDD, DVDD, 30e-9, 4)
    assert figures["avdd_mw"] == pytest.approx(3.96, rel=1e-6)
    assert figures["dvdd_mw"] == pytest.approx(0.36, rel=1e-6)
    assert figures["total_mw"] == pytest.approx(4.32, rel=1e-6)
    assert window[1] - window[0] == pytest.approx(4 * PERIOD, rel=1e-3)


def test_average_spans_whole_cycles(tmp_path):
    print("1 mA in the first half of each cycle, 3 mA in the second")

    def pulsed(time):
        phase = ((time - 10e-9) % PERIOD) / PERIOD
        return np.where(phase < 0.5, -1e-3, -3e-3)

    path = write_record(tmp_path / "power.txt", pulsed, constant(-0.1e-3), points=2000)
    figures, _ = power.power_figures(path, VDD, DVDD, 30e-9, 3)
    assert figures["avdd_mw"] == pytest.approx(2 * VDD, rel=2e-3)


def test_supplies_are_not_swapped(tmp_path):
    print("unequal supplies in both orders")
    path = write_record(tmp_path / "a.txt", constant(-2e-3), constant(-0.5e-3))
    figures, _ = power.power_figures(path, VDD, DVDD, 30e-9, 2)
    assert figures["avdd_mw"] > figures["dvdd_mw"]
    path = write_record(tmp_path / "b.txt", constant(-0.5e-3), constant(-2e-3))
    figures, _ = power.power_figures(path, VDD, DVDD, 30e-9, 2)
    assert figures["avdd_mw"] == pytest.approx(1.65, rel=1e-6)
    assert figures["dvdd_mw"] == pytest.approx(2.4, rel=1e-6)


# Bad records

def test_swapped_sign_fails(tmp_path):
    print("a supply that sinks current")
    path = write_record(tmp_path / "power.txt", constant(1.2e-3), constant(-0.3e-3))
    with pytest.raises(MeasureError, match="must deliver power"):
        power.power_figures(path, VDD, DVDD, 30e-9, 4)


def test_missing_record_fails(tmp_path):
    print("no record")
    with pytest.raises(MeasureError, match="no such waveform"):
        power.power_figures(tmp_path / "power.txt", VDD, DVDD, 30e-9, 4)


def test_garbled_record_fails(tmp_path):
    print("garbled record")
    path = write_record(tmp_path / "power.txt", constant(-1e-3), constant(-1e-4))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        power.power_figures(path, VDD, DVDD, 30e-9, 4)


def test_missing_column_fails(tmp_path):
    print("record without the DVDD current")
    path = tmp_path / "power.txt"
    path.write_text("time i(vavdd) v(clk)\n0 -1e-3 0\n1e-9 -1e-3 1.2\n")
    with pytest.raises(MeasureError, match="no column i"):
        power.power_figures(path, VDD, DVDD, 30e-9, 4)


def test_short_record_fails(tmp_path):
    print("record shorter than the window")
    path = write_record(tmp_path / "power.txt", constant(-1e-3), constant(-1e-4), cycles=3)
    with pytest.raises(MeasureError, match="whole clock cycles"):
        power.power_figures(path, VDD, DVDD, 30e-9, 4)


def test_missing_clock_edge_fails(tmp_path):
    print("no CLK edge at the window start")
    path = write_record(tmp_path / "power.txt", constant(-1e-3), constant(-1e-4))
    with pytest.raises(MeasureError, match="no single CLK rising edge"):
        power.power_figures(path, VDD, DVDD, 40e-9, 2)


# Stimulus

def test_sine_codes_follow_the_spectrum_tone():
    print("tone 627/8192, full scale")
    codes = [power.sine_code(n) for n in range(8192)]
    assert codes[0] == 512
    assert min(codes) == 0 and max(codes) == 1023
    assert codes[1] == round(511.5 + 511.5 * np.sin(2 * np.pi * 627 / 8192))


def test_code_sources_switch_after_the_launch_edge():
    print("code bits launched after CLK rising")
    text, codes = power.code_sources(4)
    assert codes == [power.sine_code(n) for n in range(4)]
    changed = [bit for bit in range(10) if (codes[0] ^ codes[1]) >> bit & 1]
    for bit in changed:
        source = text.split(f"VCODE{bit} ")[1].split("XBCODE")[0]
        assert "50.5000n" in source and "50.6000n" in source


def test_rtz_enable_rises_with_its_word():
    print(f"RTZ_EN launched with word {power.RTZ_FROM}")
    text, codes = power.code_sources(power.RTZ_FROM + 2)
    source = text.split("VRTZEN ")[1].split("XBRTZEN")[0]
    start = power.launch_time(power.RTZ_FROM) * 1e9
    assert f"{start:.4f}n 0" in source and "{dvdd}" in source
    assert power.STOP > power.FIRST_RISE + (power.RTZ_FROM + power.FILL_CYCLES + power.CYCLES) * power.PERIOD


def test_rtz_window_follows_the_nrz_window(tmp_path):
    print("two windows, the second in RTZ mode")
    nrz_end = power.FIRST_RISE + (power.FILL_CYCLES + power.CYCLES) * power.PERIOD
    rtz_start = power.FIRST_RISE + (power.RTZ_FROM + power.FILL_CYCLES) * power.PERIOD
    assert rtz_start > nrz_end


# Encoder cells

def write_encoder(path, ports):
    lines = [".subckt rtc_encoder"] + [f"+ {port}" for port in ports]
    lines += ["x1 n1 clk VDD VSS sg13g2_inv_1", "x2 n2 n1 VDD VSS sg13g2_buf_2", ".ends rtc_encoder"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_encoder_cells_skip_cells_the_netlist_holds(tmp_path):
    print("kit cells taken once")
    encoder = write_encoder(tmp_path / "encoder.spice", power.ENCODER_PORTS)
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends sg13g2_buf_2\n")
    text, used, taken = power.encoder_cells(encoder, kit, netlist)
    assert (used, taken) == (2, 1)
    assert "sg13g2_inv_1" in text and "sg13g2_buf_2" not in text


def test_encoder_cells_fail_on_port_order(tmp_path):
    print("encoder ports in another order")
    ports = list(power.ENCODER_PORTS)
    ports[2], ports[3] = ports[3], ports[2]
    encoder = write_encoder(tmp_path / "encoder.spice", ports)
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(power.SimulationError, match="ports differ"):
        power.encoder_cells(encoder, kit, kit)


# Played codes

def write_output(path, codes, offset_lsb=0.0, stop=175e-9):
    """OUTP that steps to each code at its switching edge."""
    time = np.linspace(0, stop, 3501)
    outp = np.zeros_like(time)
    for n, code in enumerate(codes):
        edge = power.FIRST_RISE + (n + 1.5) * PERIOD
        outp[time >= edge] = (code + offset_lsb) * 1e-6
    path.write_text("time i(vsensep)\n" + "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, outp)))
    return path


def test_played_codes_are_read_at_the_right_edge(tmp_path):
    print("OUTP following 512, 748, 931, 1019")
    codes = [512, 748, 931, 1019]
    path = write_output(tmp_path / "power.txt", codes)
    assert power.played_error_lsb(path, codes) == (pytest.approx(0.0, abs=1e-6), 4)
    path = write_output(tmp_path / "late.txt", [512] + codes)
    error, _ = power.played_error_lsb(path, codes)
    assert error > 100


def test_played_codes_report_offset(tmp_path):
    print("OUTP 3 LSB high")
    codes = [512, 748, 931, 1019]
    path = write_output(tmp_path / "power.txt", codes, offset_lsb=3)
    error, _ = power.played_error_lsb(path, codes)
    assert error == pytest.approx(3.0, rel=1e-6)


def test_played_codes_fail_on_short_record(tmp_path):
    print("record that ends before the first code plays")
    path = write_output(tmp_path / "power.txt", [512], stop=60e-9)
    with pytest.raises(MeasureError, match="ends before"):
        power.played_error_lsb(path, [512])
