"""Tests of the deck runner's failure checks"""

import os
import subprocess
from pathlib import Path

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


@pytest.mark.parametrize("line", ["Error: RHS \"v(avdd)\" invalid", "Error: no assignment found.",
                                  "Error on line 268 or its substitute:"])
def test_control_line_error_fails(tmp_path, monkeypatch, line):
    print(f"a run that exits 0 after '{line}'")
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice(f"Doing analysis at TEMP = 27\n{line}\n"))
    with pytest.raises(SimulationError, match="Error"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice("", code=1))
    with pytest.raises(SimulationError, match="exit 1"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))


def sequence_ngspice(runs, decks):
    """Stand in for ngspice over several runs: each writes its log and exits with its code in turn."""
    def run(command, cwd, stdout, stderr):
        decks.append((Path(cwd) / command[-1]).read_text())
        text, code = runs.pop(0)
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)
    return run


KLU_DECK = "option klu method=trap reltol=1e-4\ntran 1n 10n\n.end"


def test_failed_operating_point_runs_again_with_sparse(tmp_path, monkeypatch):
    decks = []
    runs = [("Doing analysis at TEMP = 27\nWarning: Transient op started\n", 0), ("Doing analysis at TEMP = 27\n", 0)]
    monkeypatch.setattr(ngspice.subprocess, "run", sequence_ngspice(runs, decks))
    assert ngspice.run_solved("deck", "* deck", KLU_DECK, environment(tmp_path)) == "SPARSE"
    assert "option klu method" in decks[0] and "option sparse method" in decks[1]
    assert "Transient op" in (tmp_path / "deck.log").read_text()
    assert (tmp_path / "deck_sparse.log").is_file()


def test_singular_matrix_alone_is_no_failure(tmp_path, monkeypatch):
    decks = []
    runs = [("Doing analysis at TEMP = 27\nWarning: singular matrix:  check node xdac.vbn\n", 0)]
    monkeypatch.setattr(ngspice.subprocess, "run", sequence_ngspice(runs, decks))
    assert ngspice.run_solved("deck", "* deck", KLU_DECK, environment(tmp_path)) == "KLU"
    assert len(decks) == 1


def test_unread_deck_runs_once(tmp_path, monkeypatch):
    decks = []
    runs = [("Error on line 3 :\n  xdac ... maitrim_dac\nunknown subckt: xdac maitrim_dac\n", 1)]
    monkeypatch.setattr(ngspice.subprocess, "run", sequence_ngspice(runs, decks))
    with pytest.raises(SimulationError, match="exit 1"):
        ngspice.run_solved("deck", "* deck", KLU_DECK, environment(tmp_path))
    assert len(decks) == 1


def test_sparse_run_that_fails_too_fails(tmp_path, monkeypatch):
    runs = [("Doing analysis at TEMP = 27\nDC solution failed\n", 0), ("Doing analysis at TEMP = 27\n", 1)]
    monkeypatch.setattr(ngspice.subprocess, "run", sequence_ngspice(runs, []))
    with pytest.raises(SimulationError, match="deck_sparse.sp"):
        ngspice.run_solved("deck", "* deck", KLU_DECK, environment(tmp_path))


def test_deck_without_klu_is_not_run_again(tmp_path, monkeypatch):
    runs = [("Doing analysis at TEMP = 27\nDC solution failed\n", 0)]
    monkeypatch.setattr(ngspice.subprocess, "run", sequence_ngspice(runs, []))
    with pytest.raises(SimulationError, match="no klu option"):
        ngspice.run_solved("deck", "* deck", "option method=trap\n.end", environment(tmp_path))


def test_nodeset_on_missing_node_fails(tmp_path, monkeypatch):
    line = "Warning : Nodeset on non-existent node - xdac.xdrv0.l1, ignored"
    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice(f"{line}\nDoing analysis\n"))
    with pytest.raises(SimulationError, match="non-existent node"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))


def test_failing_process_fails_the_run(tmp_path, monkeypatch):
    print("a real process in ngspice's place that prints a start and exits 3")
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Doing analysis at TEMP = 27'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match="exit 3"):
        ngspice.run("deck", "* deck", ".end", environment(tmp_path))
    assert "Doing analysis" in (tmp_path / "deck.log").read_text()


def test_start_up_file_is_replaced_whole(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set num_threads=8\n")
    with open(path) as reader:
        ngspice.write_spiceinit(tmp_path)

        # A reader that opened the old file still sees all of it
        assert reader.read() == "set num_threads=8\n"
    assert path.read_text().startswith("set num_threads=1\n")
    assert [file.name for file in tmp_path.iterdir()] == [".spiceinit"]


def test_start_up_file_is_written_once(tmp_path, monkeypatch):
    ngspice.write_spiceinit(tmp_path)
    before = (tmp_path / ".spiceinit").stat()
    monkeypatch.setattr(ngspice.os, "replace", lambda *paths: pytest.fail("the file was written again"))
    ngspice.write_spiceinit(tmp_path)
    ngspice.write_deck("second", "* second", ".end", environment(tmp_path))
    assert (tmp_path / ".spiceinit").stat().st_ino == before.st_ino
