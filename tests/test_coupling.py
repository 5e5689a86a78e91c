"""Tests of the S net coupling report"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling.py"
CASE = ROOT / "tests" / "cases" / "coupling.spice"

sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def statements(path):
    """Return the netlist's lines with continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def test_known_answer():
    result = run(CASE)
    assert result.returncode == 0
    assert "S-to-S total: 7.0 fF in 4 capacitors between 3 net pairs" in result.stdout
    assert "S-to-S between units: 6.0 fF between 2 net pairs" in result.stdout
    assert "S-to-S largest: 3.50 fF (S1 to S2)" in result.stdout

    # Check each net's wiring, self-capacitance left out
    pairs, count, wiring = coupling.measure(coupling.read_capacitors(CASE))
    assert count == 4
    assert pairs[("S0", "S1")] == pytest.approx(2.5e-15)
    assert wiring["S1"] == pytest.approx(17e-15)
    assert wiring["S5"] == pytest.approx(15e-15)
    assert wiring["S31"] == pytest.approx(1041e-15)
    assert wiring["SB0"] == pytest.approx(2e-15)


def test_reversed_order_gives_the_same_report(tmp_path):
    lines = statements(CASE)
    capacitors = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    reversed_case = tmp_path / "reversed.spice"
    reversed_case.write_text("\n".join(others[:-1] + capacitors[::-1] + others[-1:]) + "\n")
    forward, backward = run(CASE), run(reversed_case)
    assert backward.returncode == 0
    assert backward.stdout.splitlines()[1:] == forward.stdout.splitlines()[1:]


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr


def test_missing_s_net_fails(tmp_path):
    case = tmp_path / "no_sb4.spice"
    case.write_text("\n".join(line for line in statements(CASE) if " sb4 " not in line) + "\n")
    result = run(case)
    assert result.returncode != 0
    assert "SB4" in result.stderr


def test_unreadable_value_fails(tmp_path):
    case = tmp_path / "bad_value.spice"
    case.write_text(CASE.read_text().replace("C2 S1 s2 3.5e-15", "C2 S1 s2 3.5x"))
    result = run(case)
    assert result.returncode != 0
    assert "line" in result.stderr
