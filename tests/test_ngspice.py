"""Tests of the deck runner's failure checks"""

import subprocess

import pytest

from maitrim import ngspice
from maitrim.ngspice import SimulationError


def fake_ngspice(log_text, code=0):
    """Stand in for ngspice: write the given log and exit with the given code."""
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, code)
    return run


def environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"folder": tmp_path, "header": header, "netlist": netlist}


def test_clean_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice("Doing analysis at TEMP = 27\n"))
    assert ngspice.run("deck", "* deck", ".end", environment(tmp_path)) == tmp_path


@pytest.mark.parametrize("line", ["Warning: Transient op started", "DC solution failed",
                                  "Warning: op could not be simulated"])
def test_unsolved_operating_point_fails(tmp_path, monkeypatch, line):
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice(f"Doing analysis\n{line}\n"))
    with pytest.raises(SimulationError, match="ngspice log"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice("", code=1))
    with pytest.raises(SimulationError, match="exit 1"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))
