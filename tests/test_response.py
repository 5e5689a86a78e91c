"""Cell step reader"""

import math
import subprocess

import numpy as np
import pytest

from maitrim import ngspice, response
from maitrim.model import ModelError
from maitrim.ngspice import SimulationError

DVDD = 1.2
OFF_A = 480e-6
UNIT_A = 32e-6
TOTAL_A = 1055e-6
DELAY_S = 0.6e-9
TAU_S = 0.25e-9
GRID_S = 10e-12

# Read-back tolerances on a 10 ps grid
TAU_TOLERANCE = 0.01
DELAY_TOLERANCE_S = 2e-12
CHARGE_TOLERANCE_C = 0.05e-15


def clock(time_s):
    """50 MHz CLK with 100 ps edges, rising first at 10 ns."""
    phase = np.mod(time_s - 10e-9, 20e-9)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - 10e-9) / 100e-12, 0, 1)
    return np.where(time_s < 10e-9, 0.0, DVDD * (rising - falling))


def single_pole(time_s, start, tau=TAU_S):
    """Share of a step that starts at a time and settles with one pole."""
    return np.where(time_s < start, 0.0, 1 - np.exp(-np.clip(time_s - start, 0, None) / tau))


def pulse(time_s, centre, charge, width=50e-12):
    """Gaussian current pulse that carries a given charge."""
    return charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time_s - centre) / width) ** 2)


def record(path, outp, outn=None, stop=100e-9, grid=GRID_S):
    """Write a record as the deck's wrdata does, with OUTN the rest of the array unless given."""
    time_s = np.arange(0, stop + grid / 2, grid)
    current = outp(time_s)
    other = TOTAL_A - current if outn is None else outn(time_s)
    rows = np.column_stack([time_s, current, other, clock(time_s)])
    lines = ["time i(vsensep) i(vsensen) v(clk)"] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_step(glitch_on=0.0, glitch_off=0.0, tau=TAU_S):
    """Unit 0 on at 20 ns and off at 60 ns through a delayed single pole, with glitch pulses."""
    def outp(time_s):
        on = single_pole(time_s, 20e-9 + DELAY_S, tau) - single_pole(time_s, 60e-9 + DELAY_S, tau)
        glitches = pulse(time_s, 20.3e-9, glitch_on) + pulse(time_s, 60.3e-9, glitch_off)
        return OFF_A + UNIT_A * on + glitches
    return outp


# Known answers

def test_ideal_step_reads_back(tmp_path):
    print("delayed single pole of 32 uA, tau 0.25 ns, no glitch")
    step = response.read_response(record(tmp_path / "cell_step.txt", ideal_step()))
    assert step.unit_a == pytest.approx(UNIT_A, rel=1e-6)
    assert step.outp_off_a == pytest.approx(OFF_A, rel=1e-9)
    for tau in (step.tau_rise_s, step.tau_fall_s):
        assert tau == pytest.approx(TAU_S, rel=TAU_TOLERANCE)

    # The clock's 50% point is 50 ps into its falling edge
    for delay in (step.delay_rise_s, step.delay_fall_s):
        assert delay == pytest.approx(DELAY_S - 50e-12 + TAU_S * math.log(2), abs=DELAY_TOLERANCE_S)

    # A single pole is all linear part, with no glitch
    linear_c = UNIT_A * (DELAY_S - 50e-12 + TAU_S)
    assert step.charge_on_c == pytest.approx(-linear_c, abs=CHARGE_TOLERANCE_C)
    assert step.charge_off_c == pytest.approx(linear_c, abs=CHARGE_TOLERANCE_C)
    assert step.charge_on_n_c == pytest.approx(linear_c, abs=CHARGE_TOLERANCE_C)
    assert step.charge_off_n_c == pytest.approx(-linear_c, abs=CHARGE_TOLERANCE_C)
    assert step.glitch_on_c == pytest.approx(0.0, abs=CHARGE_TOLERANCE_C)
    assert step.glitch_off_c == pytest.approx(0.0, abs=CHARGE_TOLERANCE_C)


@pytest.mark.parametrize("glitch_on, glitch_off", [(-3e-15, -4e-15), (2e-15, 5e-15)])
def test_glitch_pulse_reads_back(tmp_path, glitch_on, glitch_off):
    print(f"single pole with {glitch_on * 1e15:+g} fC at turn-on and {glitch_off * 1e15:+g} fC at turn-off")
    plain = response.read_response(record(tmp_path / "plain.txt", ideal_step()))
    step = response.read_response(record(tmp_path / "glitch.txt", ideal_step(glitch_on, glitch_off)))
    assert step.tau_rise_s == pytest.approx(TAU_S, rel=TAU_TOLERANCE)
    assert step.tau_fall_s == pytest.approx(TAU_S, rel=TAU_TOLERANCE)
    assert step.delay_rise_s == pytest.approx(plain.delay_rise_s, abs=DELAY_TOLERANCE_S)
    assert step.delay_fall_s == pytest.approx(plain.delay_fall_s, abs=DELAY_TOLERANCE_S)
    assert step.glitch_on_c - plain.glitch_on_c == pytest.approx(glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.glitch_off_c - plain.glitch_off_c == pytest.approx(glitch_off, abs=CHARGE_TOLERANCE_C)
    assert step.charge_on_n_c - plain.charge_on_n_c == pytest.approx(-glitch_on, abs=CHARGE_TOLERANCE_C)


def test_early_swing_past_half_is_not_the_crossing(tmp_path):
    print("turn-on pulse of 8 fC that crosses 50% before the step")
    step = response.read_response(record(tmp_path / "cell_step.txt", ideal_step(glitch_on=8e-15)))
    assert step.delay_rise_s == pytest.approx(DELAY_S - 50e-12 + TAU_S * math.log(2), abs=DELAY_TOLERANCE_S)


def test_overshoot_tail_gives_tau(tmp_path):
    print("fast rise of 0.08 ns with an overshoot that decays with 0.25 ns")

    # What is left of the fast part at half the peak reads 2.4% into the fit
    step = response.read_response(record(tmp_path / "cell_step.txt", overshooting_step))
    assert step.tau_rise_s == pytest.approx(TAU_S, rel=0.03)
    assert step.tau_fall_s == pytest.approx(TAU_S, rel=0.03)
    assert step.charge_on_c == pytest.approx(-UNIT_A * (DELAY_S - 50e-12 + 0.08e-9 - 0.2 * (TAU_S - 0.08e-9)),
                                             abs=CHARGE_TOLERANCE_C)
    late = step.delay_rise_s + step.tau_rise_s * (1 - math.log(2))
    assert step.glitch_on_c == pytest.approx(step.charge_on_c + step.unit_a * late)


def overshooting_step(time_s):
    """Fast rise of 0.08 ns with a 20% share that settles with 0.25 ns, peaking near 3.4%."""
    shares = []
    for edge, sign in ((20e-9, 1), (60e-9, -1)):
        since = np.clip(time_s - edge - DELAY_S, 0, None)
        fast, slow = np.exp(-since / 0.08e-9), np.exp(-since / TAU_S)
        share = np.where(time_s < edge + DELAY_S, 0.0, 1 - fast + 0.2 * (slow - fast))
        shares.append(sign * share)
    return OFF_A + UNIT_A * (shares[0] + shares[1])


def test_small_overshoot_falls_back_on_the_approach(tmp_path):
    print("single pole with an overshoot of 0.3%, too small to fit")

    def outp(time_s):
        on = single_pole(time_s, 20e-9 + DELAY_S) - single_pole(time_s, 60e-9 + DELAY_S)
        bump = single_pole(time_s, 21.5e-9, 1e-9) - single_pole(time_s, 23e-9, 1e-9)
        return OFF_A + UNIT_A * (on + 0.004 * bump)

    step = response.read_response(record(tmp_path / "cell_step.txt", outp))
    assert step.tau_rise_s == pytest.approx(TAU_S, rel=0.1)


def test_outputs_are_read_in_their_own_columns(tmp_path):
    print("OUTN held flat while OUTP steps")
    path = record(tmp_path / "cell_step.txt", ideal_step(), outn=lambda time_s: np.full_like(time_s, 575e-6))
    with pytest.raises(ModelError, match="OUTN steps by"):
        response.read_response(path)


# Bad records

def test_missing_record_fails(tmp_path):
    print("no record")
    with pytest.raises(ModelError, match="no such"):
        response.read_response(tmp_path / "cell_step.txt")


def test_garbled_line_fails(tmp_path):
    print("a line cut short")
    path = record(tmp_path / "cell_step.txt", ideal_step())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="fields"):
        response.read_response(path)


def test_unreadable_number_fails(tmp_path):
    print("a word where a number belongs")
    path = record(tmp_path / "cell_step.txt", ideal_step())
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace(lines[700].split()[1], "overflow")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="unreadable"):
        response.read_response(path)


def test_nan_fails(tmp_path):
    print("a NaN on OUTP")
    path = record(tmp_path / "cell_step.txt", ideal_step())
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    fields[1] = "nan"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        response.read_response(path)


def test_no_step_fails(tmp_path):
    print("OUTP flat")
    path = record(tmp_path / "cell_step.txt", lambda time_s: np.full_like(time_s, OFF_A))
    with pytest.raises(ModelError, match="steps by"):
        response.read_response(path)


def test_wrong_sign_fails(tmp_path):
    print("OUTP falls when unit 0 turns on")
    path = record(tmp_path / "cell_step.txt", lambda time_s: 2 * OFF_A - ideal_step()(time_s))
    with pytest.raises(ModelError, match="steps by"):
        response.read_response(path)


def test_wrong_size_fails(tmp_path):
    print("OUTP steps by 48 uA")
    path = record(tmp_path / "cell_step.txt", lambda time_s: OFF_A + 1.5 * (ideal_step()(time_s) - OFF_A))
    with pytest.raises(ModelError, match="steps by 48"):
        response.read_response(path)


def test_sparse_overshoot_tail_fails(tmp_path):
    print("overshooting step saved every 0.2 ns")
    path = record(tmp_path / "cell_step.txt", overshooting_step, grid=0.2e-9)
    with pytest.raises(ModelError, match="too few"):
        response.read_response(path)


def test_slow_step_fails(tmp_path):
    print("tau of 6 ns, not settled within the period")
    path = record(tmp_path / "cell_step.txt", ideal_step(tau=6e-9))
    with pytest.raises(ModelError, match="final value one period"):
        response.read_response(path)


def test_short_record_fails(tmp_path):
    print("record that stops at 70 ns")
    path = record(tmp_path / "cell_step.txt", ideal_step(), stop=70e-9)
    with pytest.raises(ModelError, match="record ends"):
        response.read_response(path)


def test_missing_clock_edge_fails(tmp_path):
    print("CLK stuck low")
    path = record(tmp_path / "cell_step.txt", ideal_step())
    lines = path.read_text().splitlines()
    lines = [lines[0]] + [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="CLK falling edges"):
        response.read_response(path)


# Deck runs

def fake_ngspice(record_text=None):
    """Stand in for ngspice: log a clean run and write the given record, if any."""
    def run(command, cwd, stdout, stderr):
        stdout.write("Doing analysis at TEMP = 27\n")
        if record_text is not None:
            (cwd / response.RECORD).write_text(record_text)
        return subprocess.CompletedProcess(command, 0)
    return run


def environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"folder": tmp_path / "run", "header": header, "netlist": netlist}


def test_run_reads_the_new_record(tmp_path, monkeypatch):
    print("deck run that writes an ideal step")
    text = record(tmp_path / "ideal.txt", ideal_step()).read_text()
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice(text))
    step = response.run_step(environment(tmp_path))
    assert step.tau_rise_s == pytest.approx(TAU_S, rel=TAU_TOLERANCE)
    assert (tmp_path / "run" / "cell_step.sp").read_text().startswith("* Maitrim cell step\n")


def test_run_without_record_fails(tmp_path, monkeypatch):
    print("deck run that leaves no record, after an old one")
    env = environment(tmp_path)
    env["folder"].mkdir()
    record(env["folder"] / response.RECORD, ideal_step())
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice())
    with pytest.raises(SimulationError, match="no record"):
        response.run_step(env)
