#!/usr/bin/env python3
"""Encoder testbench runner."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "encoder"
RTL = ROOT / "rtl" / "rtc_encoder.sv"

# The cocotb runner hands its own sys.path to the simulator as PYTHONPATH
sys.path[:0] = [str(ROOT), str(HERE)]

from cocotb_tools.runner import get_runner  # noqa: E402

from maitrim.rtc import DEFAULT_SEED, RING8_SEED, first_pointer  # noqa: E402

INSTANCES = [
    ("ring8", {"N": 8, "SEED": RING8_SEED}, ["paper_sequence", "random_ring8"]),
    ("ring32", {}, ["random_rtc_on", "random_rtc_off", "random_mixed",
                    "full_scale", "test_mode", "reset_mid_period",
                    "rtz_switching"]),
]


class BenchError(Exception):
    pass


def say(text):
    print(f"encoder: {text}", flush=True)


def run_cocotb(name, parameters, tests, source, build_root):
    build_dir = build_root / name
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.jsonl"
    results.unlink(missing_ok=True)
    log = build_dir / "sim.log"

    say(f"building {name} {parameters or '(defaults)'}")
    runner = get_runner("icarus")
    runner.build(
        sources=[source],
        hdl_toplevel="rtc_encoder",
        parameters=parameters,
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build_dir / "build.log",
    )

    say(f"running {name}: {', '.join(tests)} (log {log.relative_to(ROOT)})")
    runner.test(
        test_module="test_encoder",
        hdl_toplevel="rtc_encoder",
        testcase=tests,
        build_dir=build_dir,
        test_dir=build_dir,
        extra_env={
            "ENCODER_RESULTS": str(results),
            "ENCODER_SEED": hex(parameters.get("SEED", DEFAULT_SEED)),
        },
        log_file=log,
    )

    # Every test must have left its counts
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["test"]] = record
    checks = failures = 0
    for test in tests:
        if test not in records:
            raise BenchError(f"{name}: test {test} left no counts, see {log}")
        record = records[test]
        say(f"{name} {test}: {record['checks']} checks, {record['failures']} failures")
        checks += record["checks"]
        failures += record["failures"]
    return checks, failures


def run_reset_test(source, build_root):
    build_dir = build_root / "reset"
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "tb_reset.vvp"

    say("building reset testbench")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(HERE / "tb_reset.sv"), str(source)],
        check=True,
    )

    say("running reset testbench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (build_dir / "sim.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if "unknown output bits" in line or "rtz_on is" in line:
            say(line.strip())
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")

    # Read the unknown bits and the rtz_on checks
    counts = {}
    for name in ("reset_unknown", "reset_rtz_checks", "reset_rtz_failures"):
        match = re.search(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if not match:
            raise BenchError(f"reset testbench printed no {name} line")
        counts[name] = int(match.group(1))
    if counts["reset_rtz_checks"] == 0:
        raise BenchError("reset testbench made no rtz_on checks")
    say(f"reset testbench: {counts['reset_unknown']} unknown output bits, "
        f"{counts['reset_rtz_checks']} rtz_on checks, {counts['reset_rtz_failures']} failures")
    return counts["reset_unknown"], counts["reset_rtz_checks"], counts["reset_rtz_failures"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        help="gate-level Verilog of the 32-unit encoder to test in place of the RTL")
    args = parser.parse_args()

    source = RTL
    build_root = BUILD
    instances = INSTANCES
    if args.netlist:
        source = args.netlist.resolve()
        build_root = BUILD / "gate"
        instances = [instance for instance in INSTANCES if not instance[1]]
        say(f"testing the netlist {args.netlist}, the 8-unit instance is RTL only and is left out")

    checks = failures = 0
    try:
        if not source.exists():
            raise BenchError(f"{source} does not exist")

        # Check that the 8-unit seed leads to the example's pointer 6
        if not args.netlist:
            pointer = first_pointer(RING8_SEED, 8)
            say(f"8-unit seed {RING8_SEED:#06x} gives the first new pointer {pointer}")
            if pointer != 6:
                raise BenchError("the 8-unit seed does not give the first new pointer 6")

        for name, parameters, tests in instances:
            instance_checks, instance_failures = run_cocotb(name, parameters, tests, source, build_root)
            checks += instance_checks
            failures += instance_failures
        reset_unknown, reset_checks, reset_failures = run_reset_test(source, build_root)
        checks += reset_checks
        failures += reset_failures
    except (BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError,
            ValueError, RuntimeError) as error:
        print(f"encoder: bench could not run: {error}", file=sys.stderr)
        return 2
    except SystemExit as error:
        print(f"encoder: simulator stopped: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknown = {reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
