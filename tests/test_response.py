"""Cell step reader"""

import math
import subprocess

import numpy as np
import pytest

from maitrim import model, ngspice, response
from maitrim.model import ModelError
from maitrim.ngspice import SimulationError

DVDD = 1.2
AVDD = 3.3
OFF_A = 480e-6
UNIT_A = 32e-6
TOTAL_A = 1055e-6
GROUP_A = 8 * 32e-6
# Turn-off is faster than turn-on, so that a swap of the two edges shows
DELAY_ON_S = 0.6e-9
DELAY_OFF_S = 0.45e-9
TAU_S = 0.25e-9
GRID_S = 10e-12
STOP_S = 362e-9

# The clock's 50% point is 50 ps into its falling edge
CLOCK_HALF_S = 50e-12

# Gate crossings of pair k, after the CLK edge's 50% point
CROSS_ON_S = 0.75e-9
CROSS_OFF_S = 0.74e-9
CROSS_STEP_ON_S = 1e-12
CROSS_STEP_OFF_S = -0.5e-12

# Isolation tail of a unit's side, as charge / (t - start) after its CLK edge
TAIL_C = 0.27e-15
TAIL_START_S = -0.5e-9

# Read-back tolerances on a 10 ps grid
DELAY_TOLERANCE_S = 2e-12
CHARGE_TOLERANCE_C = 0.05e-15
CROSSING_TOLERANCE_S = 0.2e-12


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


def cell_pulse(time_s, on_edge, current, glitch_on=0.0, glitch_off=0.0, tau=TAU_S):
    """A cell on from one CLK edge to the next through a delayed single pole, with glitch pulses."""
    off_edge = on_edge + 20e-9
    on = single_pole(time_s, on_edge + DELAY_ON_S, tau) - single_pole(time_s, off_edge + DELAY_OFF_S, tau)
    return current * on + pulse(time_s, on_edge + 0.3e-9, glitch_on) + pulse(time_s, off_edge + 0.3e-9, glitch_off)


def ideal_outp(unit_glitches=(0.0, 0.0), binary_glitches=None, tau=TAU_S, unit_a=UNIT_A, group_glitches=(0.0, 0.0)):
    """Unit 0 on at 240 ns, each binary cell b at 40 + 40 b ns, every cell toggled at 280 ns, units 16 to 23 at 320 ns."""
    def outp(time_s):
        current = OFF_A + cell_pulse(time_s, 240e-9, unit_a, *unit_glitches, tau=tau)
        for bit, edge in enumerate(response.BINARY_EDGES):
            glitches = binary_glitches[bit] if binary_glitches else (0.0, 0.0)
            current = current + cell_pulse(time_s, edge, 1e-6 * 2 ** bit, *glitches)
        toggled = single_pole(time_s, 280e-9 + DELAY_ON_S) - single_pole(time_s, 300e-9 + DELAY_OFF_S)
        return current + 95e-6 * toggled + cell_pulse(time_s, 320e-9, GROUP_A, *group_glitches)
    return outp


def crossing_times(pairs=37):
    """Known turn-on and turn-off gate crossings of each pair, the later pairs on earlier and off later."""
    index = np.arange(pairs)
    return CROSS_ON_S + CROSS_STEP_ON_S * index, CROSS_OFF_S + CROSS_STEP_OFF_S * index


def gate_swing(time_s, crossing, rising):
    """GP - GN of a pair through a 200 ps swing centred on its crossing."""
    share = np.clip((time_s - crossing) / 200e-12 + 0.5, 0, 1)
    return AVDD * (2 * share - 1) * (1 if rising else -1)


def gates(time_s, pair, on_times, off_times):
    """GP and GN of one pair, which turns on and off at the CLK edges given, crossing at its own times."""
    difference = np.full_like(time_s, -AVDD)
    edges = sorted([(edge, True) for edge in on_times] + [(edge, False) for edge in off_times])
    cross_on, cross_off = crossing_times()
    for edge, rising in edges:
        crossing = edge + CLOCK_HALF_S + (cross_on[pair] if rising else cross_off[pair])
        after = time_s >= crossing - 100e-12
        difference[after] = gate_swing(time_s[after], crossing, rising)
    return (AVDD + difference) / 2, (AVDD - difference) / 2


def pair_edges(pair):
    """CLK edges at which a pair turns on and off in the deck."""
    if 1 <= pair <= 15:
        return [20e-9, 300e-9], [280e-9]
    if pair == 0:
        return [240e-9, 280e-9], [260e-9, 300e-9]
    if pair >= 32:
        edge = response.BINARY_EDGES[pair - 32]
        return [edge, 280e-9], [edge + 20e-9, 300e-9]
    if 16 <= pair <= 23:
        return [280e-9, 320e-9], [300e-9, 340e-9]
    return [280e-9], [300e-9]


def deck_tails(time_s, charge=TAIL_C):
    """Every side's isolation tail in the deck, from its turn-off to its turn-on."""
    tail = model.Tail(charge, TAIL_START_S, charge, response.PAIR_WEIGHTS)
    edges = {near: near + CLOCK_HALF_S for spans in response.DECK_SPANS.values() for span in spans for near in span}
    return response.deck_tails(time_s, edges, tail)


def record(path, outp, outn=None, stop=STOP_S, grid=GRID_S, pair_gates=None, tail=TAIL_C):
    """Write a record as the deck's wrdata does, with OUTN the rest of the array unless given, and the tails."""
    time_s = np.arange(0, stop + grid / 2, grid)
    current = outp(time_s)
    other = TOTAL_A - current if outn is None else outn(time_s)
    if tail:
        tail_p, tail_n = deck_tails(time_s, tail)
        current, other = current + tail_p, other + tail_n
    names, columns = ["time", "i(vsensep)", "i(vsensen)", "v(clk)"], [time_s, current, other, clock(time_s)]
    for pair, (positive, negative) in enumerate(response.gate_columns()):
        if pair_gates is None:
            gp, gn = gates(time_s, pair, *pair_edges(pair))
        else:
            gp, gn = pair_gates(time_s, pair)
        names += [positive, negative]
        columns += [gp, gn]
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_charge(current, delay=DELAY_ON_S):
    """Charge that a delayed single pole misses against an instant step at the clock's 50% point."""
    return current * (delay - CLOCK_HALF_S + TAU_S)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    path = tmp_path_factory.mktemp("plain") / "cell_step.txt"
    return response.read_response(record(path, ideal_outp()))


# Known answers

def test_unit_step_reads_back(plain):
    unit = plain.unit
    half_on = DELAY_ON_S - CLOCK_HALF_S + TAU_S * math.log(2)
    half_off = DELAY_OFF_S - CLOCK_HALF_S + TAU_S * math.log(2)
    print(f"unit 0: {unit.unit_a * 1e6:.4f} uA, 50% at {unit.delay_rise_s * 1e12:.2f} and "
          f"{unit.delay_fall_s * 1e12:.2f} ps against {half_on * 1e12:.2f} and {half_off * 1e12:.2f} ps")
    assert unit.unit_a == pytest.approx(UNIT_A, rel=1e-6)
    assert unit.outp_off_a == pytest.approx(OFF_A, rel=1e-9)
    assert unit.delay_rise_s == pytest.approx(half_on, abs=DELAY_TOLERANCE_S)
    assert unit.delay_fall_s == pytest.approx(half_off, abs=DELAY_TOLERANCE_S)

    # A single pole misses its current times its start plus tau, on OUTP at turn-on and OUTN at turn-off
    off_charge = linear_charge(UNIT_A, DELAY_OFF_S)
    assert unit.charge_on_c == pytest.approx(-linear_charge(UNIT_A), abs=CHARGE_TOLERANCE_C)
    assert unit.charge_off_c == pytest.approx(off_charge, abs=CHARGE_TOLERANCE_C)
    assert unit.charge_on_n_c == pytest.approx(linear_charge(UNIT_A), abs=CHARGE_TOLERANCE_C)
    assert unit.charge_off_n_c == pytest.approx(-off_charge, abs=CHARGE_TOLERANCE_C)
    assert unit.residue_c == pytest.approx(off_charge - linear_charge(UNIT_A), abs=CHARGE_TOLERANCE_C)


def test_single_pole_leaves_its_tail_beyond_the_half_point_as_glitch(plain):
    # A step at the 50% point misses tau ln 2 less than the pole, in both directions of toggle
    tail = UNIT_A * TAU_S * (1 - math.log(2))
    print(f"glitch {plain.unit.glitch_on_c * 1e15:+.4f} fC on, {plain.unit.glitch_off_c * 1e15:+.4f} fC off, "
          f"against -/+{tail * 1e15:.4f} fC")
    assert plain.unit.glitch_on_c == pytest.approx(-tail, abs=CHARGE_TOLERANCE_C)
    assert plain.unit.glitch_off_c == pytest.approx(tail, abs=CHARGE_TOLERANCE_C)


def test_binary_steps_read_back_their_own_currents_and_charges(plain):
    for bit, cell in enumerate(plain.binary):
        current = 1e-6 * 2 ** bit
        print(f"bit {bit}: {cell.unit_a * 1e6:.4f} uA, {cell.charge_on_c * 1e15:+.4f} and "
              f"{cell.charge_off_c * 1e15:+.4f} fC")
        assert cell.unit_a == pytest.approx(current, rel=1e-6)
        assert cell.charge_on_c == pytest.approx(-linear_charge(current), abs=CHARGE_TOLERANCE_C)
        assert cell.charge_off_c == pytest.approx(linear_charge(current, DELAY_OFF_S), abs=CHARGE_TOLERANCE_C)
        assert cell.charge_on_n_c == pytest.approx(linear_charge(current), abs=CHARGE_TOLERANCE_C)
        assert cell.charge_off_n_c == pytest.approx(-linear_charge(current, DELAY_OFF_S), abs=CHARGE_TOLERANCE_C)


def test_every_pair_reads_its_own_crossings_in_either_order_of_edges(plain):
    cross_on, cross_off = crossing_times()
    print(f"turn-on read {plain.crossing_on_s[0] * 1e12:.3f} to {plain.crossing_on_s[-1] * 1e12:.3f} ps, "
          f"turn-off {plain.crossing_off_s[0] * 1e12:.3f} to {plain.crossing_off_s[-1] * 1e12:.3f} ps")

    # Units 1 to 15 turn off at the first toggle and on at the second, the others the other way
    assert plain.crossing_on_s == pytest.approx(cross_on, abs=CROSSING_TOLERANCE_S)
    assert plain.crossing_off_s == pytest.approx(cross_off, abs=CROSSING_TOLERANCE_S)
    assert plain.unit_crossing_on_s == pytest.approx(cross_on[0], abs=CROSSING_TOLERANCE_S)
    assert plain.unit_crossing_off_s == pytest.approx(cross_off[0], abs=CROSSING_TOLERANCE_S)


@pytest.mark.parametrize("glitch_on, glitch_off", [(-3e-15, -4e-15), (2e-15, 5e-15)])
def test_glitch_pulses_read_back_on_the_unit_and_a_binary_cell(tmp_path, plain, glitch_on, glitch_off):
    print(f"{glitch_on * 1e15:+g} fC at turn-on and {glitch_off * 1e15:+g} fC at turn-off, unit 0 and bit 2")
    binary = [(0.0, 0.0)] * 5
    binary[2] = (glitch_on, glitch_off)
    step = response.read_response(record(tmp_path / "cell_step.txt", ideal_outp((glitch_on, glitch_off), binary)))
    assert step.unit.delay_rise_s == pytest.approx(plain.unit.delay_rise_s, abs=DELAY_TOLERANCE_S)
    assert step.unit.glitch_on_c - plain.unit.glitch_on_c == pytest.approx(glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.unit.glitch_off_c - plain.unit.glitch_off_c == pytest.approx(glitch_off, abs=CHARGE_TOLERANCE_C)
    assert step.unit.charge_on_n_c - plain.unit.charge_on_n_c == pytest.approx(-glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.binary[2].charge_on_c - plain.binary[2].charge_on_c == pytest.approx(glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.binary[2].charge_off_c - plain.binary[2].charge_off_c == pytest.approx(glitch_off,
                                                                                      abs=CHARGE_TOLERANCE_C)
    assert step.binary[1].charge_on_c == pytest.approx(plain.binary[1].charge_on_c, abs=CHARGE_TOLERANCE_C)


def test_group_step_reads_its_current_and_charges(tmp_path, plain):
    print(f"units 16 to 23: {plain.group.unit_a * 1e6:.3f} uA, {plain.group.charge_on_c * 1e15:+.3f} fC on, "
          f"{plain.group.charge_off_c * 1e15:+.3f} fC off")
    assert plain.group.unit_a == pytest.approx(GROUP_A, rel=1e-4)
    assert plain.group.charge_on_c == pytest.approx(-linear_charge(GROUP_A), abs=20 * CHARGE_TOLERANCE_C)
    assert plain.group.charge_off_c == pytest.approx(linear_charge(GROUP_A, DELAY_OFF_S), abs=20 * CHARGE_TOLERANCE_C)
    assert plain.group.charge_on_n_c == pytest.approx(linear_charge(GROUP_A), abs=20 * CHARGE_TOLERANCE_C)


@pytest.mark.parametrize("glitch_on, glitch_off", [(-6e-15, 9e-15), (7e-15, -3e-15)])
def test_group_glitches_read_back_in_both_signs(tmp_path, plain, glitch_on, glitch_off):
    print(f"group step with {glitch_on * 1e15:+g} fC at turn-on and {glitch_off * 1e15:+g} fC at turn-off")
    step = response.read_response(record(tmp_path / "cell_step.txt", ideal_outp(group_glitches=(glitch_on, glitch_off))))
    assert step.group.charge_on_c - plain.group.charge_on_c == pytest.approx(glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.group.charge_off_c - plain.group.charge_off_c == pytest.approx(glitch_off, abs=CHARGE_TOLERANCE_C)
    assert step.group.charge_on_n_c - plain.group.charge_on_n_c == pytest.approx(-glitch_on, abs=CHARGE_TOLERANCE_C)
    assert step.unit.charge_on_c == pytest.approx(plain.unit.charge_on_c, abs=CHARGE_TOLERANCE_C)


def test_record_without_the_group_step_fails(tmp_path):
    print("record stopped at 330 ns, inside the group step")
    with pytest.raises(ModelError, match="ends at"):
        response.read_response(record(tmp_path / "cell_step.txt", ideal_outp(), stop=330e-9))


def test_early_swing_past_half_is_not_the_crossing(tmp_path, plain):
    print("turn-on pulse of 8 fC that crosses 50% before the step")
    step = response.read_response(record(tmp_path / "cell_step.txt", ideal_outp((8e-15, 0.0))))
    assert step.unit.delay_rise_s == pytest.approx(plain.unit.delay_rise_s, abs=DELAY_TOLERANCE_S)


def test_outputs_are_read_in_their_own_columns(tmp_path):
    print("OUTN held flat while OUTP steps")
    path = record(tmp_path / "cell_step.txt", ideal_outp(), outn=lambda time_s: np.full_like(time_s, 575e-6))
    with pytest.raises(ModelError, match="OUTN falls by 0.000 uA where OUTP rises by 32.000"):
        response.read_response(path)


# Bad records

def test_missing_record_fails(tmp_path):
    print("no record")
    with pytest.raises(ModelError, match="no such"):
        response.read_response(tmp_path / "cell_step.txt")


@pytest.fixture(scope="module")
def good_lines(tmp_path_factory):
    path = tmp_path_factory.mktemp("good") / "cell_step.txt"
    return record(path, ideal_outp(), grid=20e-12).read_text().splitlines()


def rewrite(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_line_fails(tmp_path, good_lines):
    print("a line cut short")
    lines = list(good_lines)
    lines[500] = lines[500].rsplit(" ", 1)[0]
    with pytest.raises(ModelError, match="fields"):
        response.read_response(rewrite(tmp_path / "cell_step.txt", lines))


def test_unreadable_number_fails(tmp_path, good_lines):
    print("a word where a number belongs")
    lines = list(good_lines)
    lines[700] = lines[700].replace(lines[700].split()[1], "overflow")
    with pytest.raises(ModelError, match="unreadable"):
        response.read_response(rewrite(tmp_path / "cell_step.txt", lines))


@pytest.mark.parametrize("column, name", [(1, "OUTP"), (40, "a gate")])
def test_nan_fails(tmp_path, good_lines, column, name):
    print(f"a NaN on {name}")
    lines = list(good_lines)
    fields = lines[3000].split()
    fields[column] = "nan"
    lines[3000] = " ".join(fields)
    with pytest.raises(ModelError, match="not a number"):
        response.read_response(rewrite(tmp_path / "cell_step.txt", lines))


def test_missing_gate_column_fails(tmp_path, good_lines):
    print("the record lacks GN of bit 4")
    lines = [" ".join(line.split()[:-1]) for line in good_lines]
    with pytest.raises(ModelError, match=r"no column v\(xdac.gnb4\)"):
        response.read_response(rewrite(tmp_path / "cell_step.txt", lines))


def test_no_step_fails(tmp_path):
    print("OUTP flat")
    path = record(tmp_path / "cell_step.txt", lambda time_s: np.full_like(time_s, OFF_A))
    with pytest.raises(ModelError, match="steps by"):
        response.read_response(path)


def test_wrong_sign_fails(tmp_path):
    print("OUTP falls when unit 0 turns on")
    path = record(tmp_path / "cell_step.txt", lambda time_s: 2 * OFF_A - ideal_outp()(time_s))
    with pytest.raises(ModelError, match="steps by"):
        response.read_response(path)


def test_wrong_size_fails(tmp_path):
    print("unit 0 steps by 48 uA")
    path = record(tmp_path / "cell_step.txt", ideal_outp(unit_a=48e-6))
    with pytest.raises(ModelError, match="unit 0: OUTP steps by 48"):
        response.read_response(path)


def test_binary_cell_of_twice_its_size_fails(tmp_path):
    print("bit 1 steps by 4 uA")
    outp = ideal_outp()
    path = record(tmp_path / "cell_step.txt", lambda time_s: outp(time_s) + cell_pulse(time_s, 80e-9, 2e-6))
    with pytest.raises(ModelError, match="bit 1: OUTP steps by 4"):
        response.read_response(path)


def test_slow_step_fails(tmp_path):
    print("tau of 6 ns, not settled within the period")
    path = record(tmp_path / "cell_step.txt", ideal_outp(tau=6e-9))
    with pytest.raises(ModelError, match="final value half a period"):
        response.read_response(path)


def test_short_record_fails(tmp_path):
    print("record that stops at 302 ns, before the last gate crossing")
    path = record(tmp_path / "cell_step.txt", ideal_outp(), stop=302e-9, grid=20e-12)
    with pytest.raises(ModelError, match="record ends"):
        response.read_response(path)


def test_missing_clock_edge_fails(tmp_path, good_lines):
    print("CLK stuck low")
    lines = [good_lines[0]] + [" ".join(line.split()[:3] + ["0"] + line.split()[4:]) for line in good_lines[1:]]
    with pytest.raises(ModelError, match="CLK falling edges"):
        response.read_response(rewrite(tmp_path / "cell_step.txt", lines))


def test_pair_that_never_toggles_fails(tmp_path):
    print("unit 20 held off through both toggles")

    def pair_gates(time_s, pair):
        if pair == 20:
            return np.zeros_like(time_s), np.full_like(time_s, AVDD)
        return gates(time_s, pair, *pair_edges(pair))

    path = record(tmp_path / "cell_step.txt", ideal_outp(), grid=20e-12, pair_gates=pair_gates)
    with pytest.raises(ModelError, match="unit 20: GP - GN changes sign 0 times"):
        response.read_response(path)


def test_pair_that_turns_on_twice_fails(tmp_path):
    print("bit 3 turns on at both toggles")

    def pair_gates(time_s, pair):
        if pair == 35:
            return gates(time_s, pair, [160e-9, 280e-9, 300e-9], [180e-9, 290e-9])
        return gates(time_s, pair, *pair_edges(pair))

    path = record(tmp_path / "cell_step.txt", ideal_outp(), grid=20e-12, pair_gates=pair_gates)
    with pytest.raises(ModelError, match="bit 3: its gates do not turn on"):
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


def test_run_reads_the_new_record(tmp_path, monkeypatch, good_lines):
    print("deck run that writes an ideal step")
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice("\n".join(good_lines) + "\n"))
    step = response.run_step(environment(tmp_path))
    assert step.unit.unit_a == pytest.approx(UNIT_A, rel=1e-6)
    deck = (tmp_path / "run" / "cell_step.sp").read_text()
    assert deck.startswith("* Maitrim cell step\n")
    assert "maitrim_dac" in deck


def test_run_without_record_fails(tmp_path, monkeypatch):
    print("deck run that leaves no record, after an old one")
    env = environment(tmp_path)
    env["folder"].mkdir()
    record(env["folder"] / response.RECORD, ideal_outp(), grid=20e-12)
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice())
    with pytest.raises(SimulationError, match="no record"):
        response.run_step(env)


def test_run_names_a_kit_cell_that_the_netlist_lacks(tmp_path, monkeypatch):
    print("deck run whose netlist lacks the DAC top's clock buffer")

    def run(command, cwd, stdout, stderr):
        stdout.write("Error: unknown subckt: xdac.xclkbuf xdac.clkd clk dvdd 0 sg13g2_buf_16\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    with pytest.raises(SimulationError, match="lacks sg13g2_buf_16"):
        response.run_step(environment(tmp_path))


def test_run_falls_back_on_sparse_after_a_singular_matrix(tmp_path, monkeypatch, good_lines):
    print("first run meets a singular matrix with KLU, the second run with SPARSE writes the record")
    decks = []

    def run(command, cwd, stdout, stderr):
        text = (cwd / command[-1]).read_text()
        decks.append(text)
        if "option klu" in text:
            stdout.write("Doing analysis at TEMP = 27\nWarning: singular matrix:  check node xdac.vbn\n"
                         "DC solution failed\n")
            return subprocess.CompletedProcess(command, 1)
        stdout.write("Doing analysis at TEMP = 27\n")
        (cwd / response.RECORD).write_text("\n".join(good_lines) + "\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    step = response.run_step(environment(tmp_path))
    assert len(decks) == 2 and "option sparse pivrel=0.1 method=trap" in decks[1] and "option klu" not in decks[1]
    assert (tmp_path / "run/cell_step.log").is_file() and (tmp_path / "run/cell_step_sparse.log").is_file()
    assert step.unit.unit_a == pytest.approx(UNIT_A, rel=1e-6)


def test_run_failing_without_a_singular_matrix_is_not_retried(tmp_path, monkeypatch):
    print("run that fails for another reason stops at once")
    calls = []

    def run(command, cwd, stdout, stderr):
        calls.append(command)
        stdout.write("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    with pytest.raises(SimulationError):
        response.run_step(environment(tmp_path))
    assert len(calls) == 1


# RTZ mode

RTZ_TOTAL_A = 32 * UNIT_A + 31e-6
DATA_DELAY_S = 3e-9
RETURN_DELAY_S = 0.3e-9


def rtz_currents(time_s, common=None):
    """OUTP and OUTN of the RTZ deck: each period's cells in its data phase, falling after the next edge.

    common adds a current to both outputs in the periods that it names by their edge in ns.
    """
    outp, outn = np.zeros_like(time_s), np.zeros_like(time_s)
    for index in range(1, round(response.RTZ_STOP / 20e-9) + 1):
        nominal = 20e-9 * index
        edge = nominal + CLOCK_HALF_S
        cells_on = response.deck_selections(nominal)
        currents = np.concatenate([np.full(32, UNIT_A), 1e-6 * 2.0 ** np.arange(5)])
        shift = (common or {}).get(20 * index, 0.0)
        level_p = float(cells_on @ currents) + shift
        level_n = RTZ_TOTAL_A - float(cells_on @ currents) + shift
        shape = single_pole(time_s, edge + 10e-9 + DATA_DELAY_S) - single_pole(time_s, edge + 20e-9 + RETURN_DELAY_S)
        outp, outn = outp + level_p * shape, outn + level_n * shape
    return outp, outn


def rtz_record(path, common=None, swap=False, stop=response.RTZ_STOP):
    time_s = np.arange(0, stop + GRID_S / 2, GRID_S)
    outp, outn = rtz_currents(time_s, common)
    if swap:
        outp, outn = outn, outp
    lines = ["time i(vsensep) i(vsensen) v(clk)"]
    lines += [f"{t:.12e} {p:.12e} {n:.12e} {c:.6e}" for t, p, n, c in zip(time_s, outp, outn, clock(time_s))]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def rtz_plain(tmp_path_factory):
    return response.read_rtz_response(rtz_record(tmp_path_factory.mktemp("rtz") / response.RTZ_RECORD))


def test_rtz_cells_read_back_their_start_and_return(rtz_plain):
    for name, cell, current in [("unit 0", rtz_plain.unit, UNIT_A)] + [
            (f"bit {bit}", cell, 1e-6 * 2 ** bit) for bit, cell in enumerate(rtz_plain.binary)]:
        print(f"{name}: step {cell.unit_a * 1e6:.5f} uA, start {cell.start_c * 1e15:.4f} fC against "
              f"{-current * (DATA_DELAY_S + TAU_S) * 1e15:.4f}, return {cell.return_p_c * 1e15:.4f} and "
              f"{cell.return_n_c * 1e15:.4f} fC against {current * (RETURN_DELAY_S + TAU_S) * 1e15:.4f}")
        assert cell.unit_a == pytest.approx(current, rel=1e-6)
        assert cell.common_a == pytest.approx(0.0, abs=1e-12)
        assert cell.start_c == pytest.approx(-current * (DATA_DELAY_S + TAU_S), abs=CHARGE_TOLERANCE_C)
        for returned in (cell.return_p_c, cell.return_n_c):
            assert returned == pytest.approx(current * (RETURN_DELAY_S + TAU_S), abs=CHARGE_TOLERANCE_C)


def test_rtz_floors_vanish_and_binary_cells_carry_no_error_on_an_ideal_array(rtz_plain):
    dac = model.Dac(model.Cells(np.full(32, UNIT_A), 1e-6 * 2.0 ** np.arange(5)))
    terms, spread = response.rtz_from_step(rtz_plain, dac)
    errors = response.binary_rtz_errors(rtz_plain)
    print(f"floors {terms.floor_p_c * 1e15:.4f} and {terms.floor_n_c * 1e15:.4f} fC, spread {spread * 1e15:.4f} fC, "
          f"binary errors {np.round(errors, 5)} LSB")
    assert terms.floor_p_c == pytest.approx(0.0, abs=CHARGE_TOLERANCE_C)
    assert terms.floor_n_c == pytest.approx(0.0, abs=CHARGE_TOLERANCE_C)
    assert spread < CHARGE_TOLERANCE_C
    assert np.max(np.abs(errors)) < 0.001


def test_rtz_common_shift_beyond_a_microampere_fails(tmp_path):
    print("both outputs 2 uA higher in unit 0's data phase")
    with pytest.raises(ModelError, match="unit 0: both outputs' settled levels move together by 2.000 uA"):
        response.read_rtz_response(rtz_record(tmp_path / "cell_step_rtz.txt", common={240: 2e-6}))


def test_rtz_swapped_outputs_fail(tmp_path):
    print("OUTP and OUTN written in each other's columns")
    with pytest.raises(ModelError, match="unit 0: the RTZ data phase moves OUTP less OUTN by -64.000 uA"):
        response.read_rtz_response(rtz_record(tmp_path / "cell_step_rtz.txt", swap=True))


def test_rtz_record_that_ends_before_unit_0_return_fails(tmp_path):
    print("record that stops at 250 ns")
    with pytest.raises(ModelError, match="before unit 0's return"):
        response.read_rtz_response(rtz_record(tmp_path / "cell_step_rtz.txt", stop=250e-9))


def test_missing_or_garbled_rtz_record_fails(tmp_path, rtz_plain):
    print("no record, then a record with a word in a number's place")
    with pytest.raises(ModelError, match="cell_step_rtz.txt"):
        response.read_rtz_response(tmp_path / "cell_step_rtz.txt")
    path = rtz_record(tmp_path / "cell_step_rtz.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[1], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        response.read_rtz_response(path)


def test_rtz_run_changes_the_mode_and_the_record_name(tmp_path, monkeypatch):
    print("RTZ deck run: the mode source at DVDD, its own record and a shorter run")
    decks = []

    def run(command, cwd, stdout, stderr):
        decks.append((cwd / command[-1]).read_text())
        stdout.write("Doing analysis at TEMP = 27\n")
        rtz_record(cwd / response.RTZ_RECORD)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    path = response.run_deck(environment(tmp_path), rtz=True)
    assert path.name == response.RTZ_RECORD
    assert "VRTZ rtzsrc 0 {dvdd}" in decks[0] and "VRTZ rtzsrc 0 0" not in decks[0]
    assert f"wrdata {response.RTZ_RECORD}" in decks[0]
    assert "tran 0.1n 284n 0 2n" in decks[0]
