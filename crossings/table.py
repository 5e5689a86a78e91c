"""Crossings results table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

SUMMARY = re.compile(r"^(\w+) (\S+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
TITLES = {
    "driver": "Latch driver and switch pair (driver)",
    "bias": "Bias mirror and source array (bias)",
    "trim": "Cell array and loads at full scale (trim)",
    "step": "Full DAC in NRZ and RTZ mode, RTZ driver and switch gates (step)",
}


class Run:
    """Figures, verdicts and the fault of one bench at one case."""

    def __init__(self, bench, case):
        self.bench = bench
        self.case = case
        self.figures = {}
        self.verdicts = {}
        self.fault = ""


def read_run(folder, bench, case):
    run = Run(bench, case)
    log = folder / f"{bench}.{case}.log"
    if not log.is_file():
        run.fault = f"not run, {log} is missing"
        return run

    # Take the figures and verdicts that signoff printed
    for line in log.read_text(errors="replace").splitlines():
        if match := ROW.match(line):
            run.verdicts[match.group(1)] = match.group(2)
            continue
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench:
            continue
        entries = [FIGURE.match(entry) for entry in match.group(3).split(", ")]
        if all(entries):
            run.figures.update((entry.group(1), float(entry.group(2))) for entry in entries)
        else:
            run.fault = match.group(3)

    # Replace row figures by their full precision
    values = folder / f"{bench}.{case}" / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as stream:
            for line in csv.DictReader(stream):
                run.verdicts.setdefault(line["row"], "")
                run.figures[f"value:{line['row']}"] = float(line["value"])

    if not run.figures and not run.fault:
        run.fault = f"no figure in {log}"
    return run


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    text = " and ".join(words) + (f" {row['unit']}" if row.get("unit") else "")
    return text + " (stretch)" * bool(row.get("stretch"))


def number(value):
    if abs(value) >= 1000:
        return f"{value:.6g}"
    if abs(value) >= 1e-3 or value == 0:
        return f"{value:.5g}"
    return f"{value:.2g}"


def cell(run, figure, row):
    if run.fault:
        return "not run" if run.fault.startswith("not run") else "failed"
    if row is None:
        return number(run.figures[figure]) if figure in run.figures else "absent"
    value = run.figures.get(f"value:{row['name']}", run.figures.get(figure))
    verdict = run.verdicts.get(row["name"], "")
    if value is None or not verdict:
        return "no figure"
    return f"{number(value)} {'met' if verdict.startswith('met') else 'missed'}"


def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(word).ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join([*text, rule])


def case_table(corners):
    lines = []
    for corner in corners:
        passives = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['params']['dvdd']:g} V",
                      f"{corner['temp']:g} C", ", ".join(sorted(passives))])
    return simple_table(["Case", "Process", "AVDD", "DVDD", "Temperature", "rppd, cap, hbt"], lines)


def printed_names(bench):
    """Names that a deck prints as its results, or None where a script prints them."""
    if bench.get("post") or not bench.get("deck"):
        return None
    names = set()
    for line in Path(bench["deck"]).read_text().splitlines():
        words = line.split()
        if words[:1] == ["print"] and ">" not in words:
            names.update(words[1:])
    return names


def bench_table(bench, runs, rows, shown):
    figures = list(dict.fromkeys(name for run in runs for name in run.figures if not name.startswith("value:")))
    figures = [name for name in figures if shown is None or name in shown]
    by_figure = {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith(bench + ".")}
    figures += [name for name in by_figure if name not in figures]
    lines = []
    for figure in figures:
        row = by_figure.get(figure)
        lines.append([figure, limit_text(row) if row else "none", *(cell(run, figure, row) for run in runs)])
    return simple_table(["Figure", "Limit", *(run.case for run in runs)], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs against their limits")
    parser.add_argument("config", type=Path)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    config = tomllib.loads(args.config.read_text())
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    shown = {bench["name"]: printed_names(bench) for bench in config["bench"]}
    rows = config.get("spec", [])

    # Read every run
    runs = {}
    for bench in benches:
        for corner in corners:
            print(f"reading {bench} at {corner['name']}")
            runs[bench, corner["name"]] = read_run(args.folder, bench, corner["name"])

    # Write the tables
    parts = ["Cases", "-----", "", case_table(corners), ""]
    for bench in benches:
        title = TITLES.get(bench, bench)
        parts += [title, "-" * len(title), "", bench_table(bench, [runs[bench, corner["name"]] for corner in corners], rows, shown[bench]), ""]
    faults = [run for run in runs.values() if run.fault]
    if faults:
        parts += ["Failed runs", "-----------", ""]
        parts += [f"- {run.bench} at {run.case}: {run.fault}" for run in faults] + [""]
    output = args.folder / "table.rst"
    output.write_text("\n".join(parts))
    print("\n".join(parts))
    print(f"wrote {output}")

    # Count what failed
    blank = [(run.bench, run.case, row["name"]) for run in runs.values() if not run.fault for row in rows
             if row["figure"].startswith(run.bench + ".") and cell(run, row["figure"].split(".", 1)[1], row) == "no figure"]
    binding = {row["name"] for row in rows if not row.get("stretch")}
    missed = [(run.bench, run.case, name) for run in runs.values() for name, verdict in run.verdicts.items()
              if verdict.startswith("missed") and name in binding]
    for bench, case, name in blank:
        print(f"error: {bench} at {case} gave no figure for {name}", file=sys.stderr)
    for run in faults:
        print(f"error: {run.bench} at {run.case} failed: {run.fault}", file=sys.stderr)
    for bench, case, name in missed:
        print(f"missed: {name} at {case}", file=sys.stderr)
    print(f"{len(runs) - len(faults)} of {len(runs)} runs gave figures, {len(missed)} limits missed")
    return 1 if faults or blank or missed else 0


if __name__ == "__main__":
    sys.exit(main())
