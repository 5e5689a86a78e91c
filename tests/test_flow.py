"""Encoder flow report parsers."""

import importlib.util
import os
from pathlib import Path

import pytest

RUN_PY = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", RUN_PY)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Metal2.b
	srcs: net7
	bbox = ( 50.0, 60.0 ) - ( 50.2, 60.2 ) on Layer Metal2
"""

CLEAN_CHECK_TYPES = "\n"

FANOUT_CHECK_TYPES = """\
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)

"""


def timing_log(setup="7.9172", hold="0.3402", gaps="", check_types=CLEAN_CHECK_TYPES,
               counts=(0, 0, 0), cells="701"):
    figures = [f"figure cells {cells}", "figure registers 78", "figure cell_area_um2 10234.5"]
    for check, value in zip(("max_slew", "max_capacitance", "max_fanout"), counts):
        if value is not None:
            figures.append(f"figure {check}_violations {value}")
    return (f"OpenROAD 26Q2\ncheck_setup:\n{gaps}worst slack max {setup}\nworst slack min {hold}\n"
            "tns max 0.0000\nStartpoint: rst_n (input port clocked by clk)\n"
            f"check_types:\n{check_types}" + "\n".join(figures) + "\n")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def route_files(folder, log=ROUTE_LOG, drc=DRC_REPORT):
    return (write(folder, "5_2_route.log", log), write(folder, "5_route_drc.rpt", drc),
            write(folder, "drt_antennas.log", ""))


def test_route_counts_take_the_last_pass(tmp_path):
    drc, nets, pins = flow_run.route_violations(*route_files(tmp_path))
    print(f"drc {drc}, antenna nets {nets}, antenna pins {pins}")
    assert (drc, nets, pins) == (2, 1, 4)


def test_route_report_must_match_the_log(tmp_path):
    files = route_files(tmp_path, drc=DRC_REPORT.split("violation type: Metal2.b")[0])
    with pytest.raises(FlowError, match="lists 1 violations"):
        flow_run.route_violations(*files)


def test_missing_drc_report_fails(tmp_path):
    route_log, drc_report, antenna_report = route_files(tmp_path)
    drc_report.unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_run.route_violations(route_log, drc_report, antenna_report)


def test_missing_antenna_count_fails(tmp_path):
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="no antenna net count"):
        flow_run.route_violations(*route_files(tmp_path, log=log))


def test_timing_figures(tmp_path):
    figures = flow_run.parse_timing(write(tmp_path, "slack_slow.log", timing_log()))
    print(f"figures {figures}")
    assert figures["setup"] == pytest.approx(7.9172)
    assert figures["hold"] == pytest.approx(0.3402)
    assert figures["gaps"] == 0
    assert figures["cells"] == 701 and figures["registers"] == 78
    assert figures["cell_area_um2"] == pytest.approx(10234.5)
    assert [figures[f"{check}_violations"] for check in flow_run.LIMIT_CHECKS] == [0, 0, 0]
    flow_run.judge({"slow": figures, "fast": figures})


def test_fanout_violator_is_counted(tmp_path):
    text = timing_log(check_types=FANOUT_CHECK_TYPES, counts=(0, 0, 1))
    figures = flow_run.parse_timing(write(tmp_path, "slack_slow.log", text))
    print(f"max fanout violations {figures['max_fanout_violations']}")
    assert figures["max_fanout_violations"] == 1


def test_violators_must_match_the_counts(tmp_path):
    text = timing_log(check_types=FANOUT_CHECK_TYPES, counts=(0, 0, 0))
    with pytest.raises(FlowError, match="lists 1 violators"):
        flow_run.parse_timing(write(tmp_path, "slack_slow.log", text))


def test_missing_violation_count_fails(tmp_path):
    text = timing_log(counts=(0, None, 0))
    with pytest.raises(FlowError, match="no max_capacitance_violations"):
        flow_run.parse_timing(write(tmp_path, "slack_slow.log", text))


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_run.parse_timing(tmp_path / "slack_fast.log")


@pytest.mark.parametrize("setup", ["INF", "-INF", "inf", "nan", "1e+30"])
def test_unbounded_slack_fails(tmp_path, setup):
    print(f"setup slack {setup}")
    with pytest.raises(FlowError, match="not a finite number"):
        flow_run.parse_timing(write(tmp_path, "slack_slow.log", timing_log(setup=setup)))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="hold slack reads"):
        flow_run.parse_timing(write(tmp_path, "slack_fast.log", timing_log(hold="0.3.4")))


def test_garbled_count_fails(tmp_path):
    with pytest.raises(FlowError, match="cells reads"):
        flow_run.parse_timing(write(tmp_path, "slack_fast.log", timing_log(cells="7o1")))


def test_constraint_gaps_fail(tmp_path):
    gaps = "Warning: There are 2 unclocked register/latch pins.\n  unit_on[0]$_DFF_PN0_/CLK\n"
    slow = flow_run.parse_timing(write(tmp_path, "slack_slow.log", timing_log()))
    fast = flow_run.parse_timing(write(tmp_path, "slack_fast.log", timing_log(gaps=gaps)))
    print(f"constraint gaps slow {slow['gaps']}, fast {fast['gaps']}")
    assert (slow["gaps"], fast["gaps"]) == (0, 2)
    with pytest.raises(FlowError, match="2 lines from check_setup at the fast corner"):
        flow_run.judge({"slow": slow, "fast": fast})


def test_missing_check_setup_fails(tmp_path):
    text = timing_log().replace("check_setup:\n", "")
    with pytest.raises(FlowError, match="no check_setup output"):
        flow_run.parse_timing(write(tmp_path, "slack_slow.log", text))


def test_final_outputs_must_be_fresh(tmp_path):
    paths = [write(tmp_path, name, "x") for name in ("6_final.odb", "6_final.spef", "6_final.gds")]
    flow_run.check_outputs(paths, since=paths[0].stat().st_mtime - 1)

    # Age one output, then remove another
    os.utime(paths[1], (0, 0))
    with pytest.raises(FlowError, match="6_final.spef older than this run"):
        flow_run.check_outputs(paths, since=paths[0].stat().st_mtime - 1)
    paths[2].unlink()
    with pytest.raises(FlowError, match="no .*6_final.gds"):
        flow_run.check_outputs(paths, since=paths[0].stat().st_mtime - 1)
