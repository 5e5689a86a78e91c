#!/usr/bin/env python3
# RTC encoder flow and figures

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
THREADS = 2
FINAL_RESULTS = ("6_final.odb", "6_final.spef", "6_final.gds")
FINAL_REPORTS = ("5_route_drc.rpt", "drt_antennas.log", "6_finish.rpt")
FINAL_LOGS = ("5_2_route.log", "6_report.log")
LIMIT_CHECKS = ("max_slew", "max_capacitance", "max_fanout")
TIMING_FIGURES = ("cells", "registers", "cell_area_um2") + tuple(f"{check}_violations" for check in LIMIT_CHECKS)


class FlowError(Exception):
    pass


def environment():
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def make_command(*targets):
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", *targets]


def flow_variables(*names):
    result = subprocess.run(make_command(*[f"print-{name}" for name in names]), cwd=WORK,
                            env=environment(), capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if result.returncode or missing:
        raise FlowError(f"ORFS gave no value for {', '.join(missing) or names}")
    return {name: found[name].strip() for name in names}


def run_flow():
    # Start from an empty work folder
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)

    # Run ORFS, echoing each step as its log starts
    print(f"flow: running ORFS into {WORK.relative_to(ROOT)} with {THREADS} threads", flush=True)
    log_path = WORK / "flow.log"
    seen = set()
    started = time.time()
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(), cwd=WORK, env=environment(), text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            for step in re.findall(r"stage (\d_\w+)|/logs/\S+/(\d_\d_\w+)\.log", line):
                step = "".join(step)
                if step not in seen:
                    seen.add(step)
                    print(f"flow: {step}", flush=True)
        process.wait()
    elapsed = time.monotonic() - start
    if process.returncode:
        raise FlowError(f"ORFS stopped with exit code {process.returncode}, see {log_path}")

    # Keep the run time beside the results
    stamp = datetime.datetime.now().isoformat(timespec="seconds")
    (WORK / "run_time.txt").write_text(f"{elapsed:.0f} s, finished {stamp}\n")
    print(f"flow: finished in {elapsed:.0f} s", flush=True)
    return elapsed, started


def final_outputs(variables):
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    return ([results / name for name in FINAL_RESULTS] + [reports / name for name in FINAL_REPORTS]
            + [logs / name for name in FINAL_LOGS])


def check_outputs(paths, since):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    old = [str(path) for path in paths if path.stat().st_mtime < since]
    if old:
        raise FlowError(f"{', '.join(old)} older than this run")


def last_number(pattern, text, what, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in {source}")
    return int(found[-1])


def route_violations(route_log, drc_report, antenna_report):
    for path in (route_log, drc_report, antenna_report):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # Count the router's last violations, in its report and its log
    text = route_log.read_text()
    drc = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.M))
    drc_log = last_number(r"Number of violations = (\d+)", text, "violation count", route_log)
    if drc != drc_log:
        raise FlowError(f"{drc_report} lists {drc} violations, {route_log} {drc_log}")

    # Take the antenna counts of the last check_antennas
    nets = last_number(r"ANT-0002\] Found (\d+) net violations", text, "antenna net count", route_log)
    pins = last_number(r"ANT-0001\] Found (\d+) pin violations", text, "antenna pin count", route_log)
    return drc, nets, pins


def finite(value, what, source):
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"{what} reads {value!r} in {source}") from None

    # OpenSTA prints INF for an unconstrained slack, and its infinity is 1e30
    if not math.isfinite(number) or abs(number) >= 1e29:
        raise FlowError(f"{what} is {value} in {source}, not a finite number")
    return number


def count(value, what, source):
    if not re.fullmatch(r"\d+", value):
        raise FlowError(f"{what} reads {value!r} in {source}")
    return int(value)


def parse_timing(log_path):
    if not log_path.is_file():
        raise FlowError(f"missing {log_path}")
    text = log_path.read_text()

    # Read the worst slack of each side
    figures = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        match = re.search(rf"^worst slack {side} (\S+)$", text, re.M)
        if not match:
            raise FlowError(f"no {side} slack in {log_path}")
        figures[name] = finite(match.group(1), f"{name} slack", log_path)

    # Read the cell and limit figures
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        if name == "cell_area_um2":
            figures[name] = finite(value, name, log_path)
        else:
            figures[name] = count(value, name, log_path)
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in {log_path}")

    # Count the lines of check_setup
    gaps = re.search(r"^check_setup:\n(.*?)^worst slack", text, re.M | re.S)
    if not gaps:
        raise FlowError(f"no check_setup output in {log_path}")
    figures["gaps"] = len([line for line in gaps.group(1).splitlines() if line.strip()])

    # Match the limit counts against the violators that report_check_types lists
    listed = re.search(r"^check_types:\n(.*?)^figure ", text, re.M | re.S)
    if not listed:
        raise FlowError(f"no report_check_types output in {log_path}")
    rows = len(re.findall(r"\(VIOLATED\)", listed.group(1)))
    counted = sum(figures[f"{check}_violations"] for check in LIMIT_CHECKS)
    if rows != counted:
        raise FlowError(f"report_check_types lists {rows} violators, the counts add up to {counted}, "
                        f"in {log_path}")
    return figures


def judge(timing):
    problems = [f"{figures['gaps']} lines from check_setup at the {corner} corner"
                for corner, figures in timing.items() if figures["gaps"]]
    if problems:
        raise FlowError(f"constraint gaps: {'; '.join(problems)}")


def corner_timing(corner, library, variables):
    # Run OpenSTA in openroad on the routed layout with one Liberty file
    print(f"flow: timing at the {corner} corner", flush=True)
    env = environment()
    env.update(CORNER_LIB=library, RESULTS_DIR=variables["RESULTS_DIR"],
               ENCODER_SDC_FILE=variables["ENCODER_SDC_FILE"])
    log_path = WORK / f"slack_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS),
                             str(FLOW_DIR / "slack.tcl")],
                            cwd=WORK, env=env, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^\[ERROR|^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    return parse_timing(log_path)


def bench():
    WORK.mkdir(parents=True, exist_ok=True)
    variables = flow_variables("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "ENCODER_SDC_FILE",
                               "SLOW_LIB_FILES", "FAST_LIB_FILES")

    # Run the whole flow, as results on disk may be stale or half written
    elapsed, started = run_flow()
    check_outputs(final_outputs(variables), started)

    # Measure every corner before printing any figure
    reports = Path(variables["REPORTS_DIR"])
    drc, antenna_nets, antenna_pins = route_violations(Path(variables["LOG_DIR"]) / "5_2_route.log",
                                                       reports / "5_route_drc.rpt",
                                                       reports / "drt_antennas.log")
    timing = {}
    for corner in variables["CORNERS"].split():
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries)} Liberty files, expected one")
        timing[corner] = corner_timing(corner, libraries[0], variables)
    first = next(iter(timing.values()))
    limits = sum(figures[f"{check}_violations"] for figures in timing.values() for check in LIMIT_CHECKS)

    # Print informative figures, then the judged ones
    lines = [("cells", first["cells"]), ("registers", first["registers"]),
             ("cell_area_um2", f"{first['cell_area_um2']:.1f}"),
             ("drc_violations", drc), ("antenna_nets", antenna_nets), ("antenna_pins", antenna_pins)]
    for corner, figures in timing.items():
        lines += [(f"setup_slack_{corner}_ns", f"{figures['setup']:.3f}"),
                  (f"hold_slack_{corner}_ns", f"{figures['hold']:.3f}"),
                  (f"constraint_gaps_{corner}", figures["gaps"])]
        lines += [(f"{check}_violations_{corner}", figures[f"{check}_violations"]) for check in LIMIT_CHECKS]
    lines += [("flow_run_s", f"{elapsed:.0f}"),
              ("violations", drc + antenna_nets + limits),
              ("setup_slack_ns", f"{min(f['setup'] for f in timing.values()):.3f}"),
              ("hold_slack_ns", f"{min(f['hold'] for f in timing.values()):.3f}")]
    for name, value in lines:
        print(f"{name} = {value}")
    judge(timing)


def main():
    parser = argparse.ArgumentParser(description="Run the RTC encoder through ORFS")
    parser.add_argument("action", choices=("flow", "bench"),
                        help="flow: run ORFS afresh; bench: run it afresh and print the figures")
    action = parser.parse_args().action
    try:
        if action == "flow":
            run_flow()
        else:
            bench()
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
