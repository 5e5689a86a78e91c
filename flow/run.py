#!/usr/bin/env python3
# RTC encoder flow and figures

import argparse
import datetime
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
INPUTS = [FLOW_DIR / name for name in
          ("config.mk", "constraint.sdc", "tracks.tcl", "fastroute.tcl", "post_cts.tcl")]
INPUTS.append(ROOT / "rtl" / "rtc_encoder.sv")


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
    return elapsed


def stale(results):
    final = results / "6_final.odb"
    if not final.exists() or not (results / "6_final.spef").exists():
        return True
    return any(path.stat().st_mtime > final.stat().st_mtime for path in INPUTS)


def last_number(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def violations(variables):
    reports = Path(variables["REPORTS_DIR"])
    route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    for path in (route_log, drc_report, antenna_report):
        if not path.exists():
            raise FlowError(f"missing {path}")

    # Count the router's last violations, in its report and its log
    text = route_log.read_text()
    drc = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.M))
    drc_log = last_number(r"Number of violations = (\d+)", text, "violation count")
    if drc != drc_log:
        raise FlowError(f"DRC report lists {drc} violations, the route log {drc_log}")

    # Take the antenna counts of the last check_antennas
    nets = last_number(r"ANT-0002\] Found (\d+) net violations", text, "antenna net count")
    pins = last_number(r"ANT-0001\] Found (\d+) pin violations", text, "antenna pin count")
    return drc, nets, pins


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

    # Parse slack, figures and constraint gaps
    text = result.stdout
    figures = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        match = re.search(rf"^worst slack {side} (\S+)$", text, re.M)
        if not match:
            raise FlowError(f"no {side} slack in {log_path}")
        figures[name] = float(match.group(1))
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        figures[name] = float(value)
    gaps = re.search(r"^check_setup:\n(.*?)^worst slack", text, re.M | re.S)
    if not gaps or not {"cells", "registers", "cell_area_um2"} <= figures.keys():
        raise FlowError(f"incomplete report in {log_path}")
    figures["gaps"] = len([line for line in gaps.group(1).splitlines() if line.strip()])
    return figures


def bench():
    WORK.mkdir(parents=True, exist_ok=True)
    variables = flow_variables("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "ENCODER_SDC_FILE",
                               "SLOW_LIB_FILES", "FAST_LIB_FILES")
    elapsed = None
    if stale(Path(variables["RESULTS_DIR"])):
        elapsed = run_flow()
    else:
        print("flow: results are newer than the configuration and RTL", flush=True)

    # Measure every corner before printing any figure
    drc, antenna_nets, antenna_pins = violations(variables)
    timing = {}
    for corner in variables["CORNERS"].split():
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries)} Liberty files, expected one")
        timing[corner] = corner_timing(corner, libraries[0], variables)
    first = next(iter(timing.values()))

    # Print informative figures, then the judged ones
    lines = [("cells", int(first["cells"])), ("registers", int(first["registers"])),
             ("cell_area_um2", f"{first['cell_area_um2']:.1f}"),
             ("drc_violations", drc), ("antenna_nets", antenna_nets), ("antenna_pins", antenna_pins)]
    for corner, figures in timing.items():
        lines += [(f"setup_slack_{corner}_ns", f"{figures['setup']:.3f}"),
                  (f"hold_slack_{corner}_ns", f"{figures['hold']:.3f}"),
                  (f"constraint_gaps_{corner}", figures["gaps"])]
    if elapsed is not None:
        lines.append(("flow_run_s", f"{elapsed:.0f}"))
    lines += [("violations", drc + antenna_nets),
              ("setup_slack_ns", f"{min(f['setup'] for f in timing.values()):.3f}"),
              ("hold_slack_ns", f"{min(f['hold'] for f in timing.values()):.3f}")]
    for name, value in lines:
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="Run the RTC encoder through ORFS")
    parser.add_argument("action", choices=("flow", "bench"),
                        help="flow: run ORFS afresh; bench: run it if stale and print the figures")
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
