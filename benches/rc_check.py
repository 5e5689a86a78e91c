# Cell array AVSS return check

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

from maitrim.ngspice import SimulationError, deck_body, environment, run

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "layout/rc_check.toml"
DECK = ROOT / "benches/rc_check.sp"
GDS = ROOT / "build/layout/cell_array.gds"
OUT = ROOT / "build/rc_check"
CORNERS = ["tt", "slow", "fast"]
FULL_SCALE_UA = 1023.0
FIGURES = ["outp_ua", "tap_uv", "source_uv"]
KLU = ".option klu rshunt=1e12"
SPARSE = ".option sparse rshunt=1e12"

# Count a label as an edge pin within this distance of the outline (um)
EDGE_UM = 20.0

# Give the line from the return tap to the bias mirror its budget (ohm)
# The bias mirror returns 48 uA through it, so 0.5 ohm costs 24 uV.
SENSE_OHM = 0.5

# Read AVSS labels on Metal1 to Metal5
AVSS_LABELS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def avss_labels():
    """Split the drawn AVSS labels into edge pins and the return tap."""
    library = gdstk.read_gds(str(GDS))
    top = [cell for cell in library.top_level() if cell.name == "cell_array"][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    pins, taps = [], []
    for label in top.labels:
        if label.text != "AVSS" or (label.layer, label.texttype) not in AVSS_LABELS:
            continue
        x, y = label.origin
        edge = min(x - x0, x1 - x, y - y0, y1 - y)
        (pins if edge < EDGE_UM else taps).append((x, y))
    if len(taps) > 1:
        raise SimulationError(f"{len(taps)} AVSS labels lie inside the array; one return tap is expected")
    if not pins:
        raise SimulationError("the array has no AVSS label at its edge")
    return pins, taps[0] if taps else None


def subcircuit(text, name):
    """The lines of one .subckt, header to .ends."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def resistance_network(folder, base):
    """Magic's full resistor network of one net and the place of each node (um)."""
    cells = next((parent / "cells/cell_array/rc" for parent in folder.parents
                  if (parent / "cells/cell_array/rc/flat.res.ext").exists()), None)
    if cells is None:
        raise SimulationError(f"no resistance extraction above {folder}")
    scale = float(re.search(r"^scale \S+ \S+ (\S+)", (cells / "flat.ext").read_text(), re.M)[1]) / 100

    def node(name):
        stem, _, piece = name.partition(".")
        return "AVSS" if not piece else f"AVSS__{stem}{piece}"

    places, resistors = {}, []
    for line in (cells / "flat.res.ext").read_text().splitlines():
        words = line.split()
        if words[0] == "rnode" and words[1].strip('"').split(".")[0] == base:
            places[node(words[1].strip('"'))] = (float(words[4]) * scale, float(words[5]) * scale)
        elif words[0] == "resist" and words[1].strip('"').split(".")[0] == base:
            resistors.append((node(words[1].strip('"')), node(words[2].strip('"')), float(words[3])))
    return places, resistors


def nearest(places, point):
    name = min(places, key=lambda n: (places[n][0] - point[0]) ** 2 + (places[n][1] - point[1]) ** 2)
    return name, ((places[name][0] - point[0]) ** 2 + (places[name][1] - point[1]) ** 2) ** 0.5


def is_avss(node):
    return node == "AVSS" or node.startswith("AVSS__")


def kelvin_netlist(env):
    """Give the extracted array its return tap as one more terminal, TAP."""
    lines = subcircuit(env["netlist"].read_text(), "cell_array")
    ports = lines[0].split()[2:]
    body = lines[1:-1]
    wired = any("AVSS__" in line for line in body)
    extra = []
    tap_node = "AVSS"

    if not wired:
        print("rc_check: capacitance-only array, tap on the AVSS port", flush=True)
    else:
        # Replace the reduced AVSS network with Magic's own, whose nodes have places
        # The port's own node is renamed, so that AVSS is the supply that the edge pins meet.
        base = re.search(r"AVSS__(label\d+x)", "\n".join(body))[1]
        places, resistors = resistance_network(env["folder"], base)
        body = [line for line in body if not (line.startswith("Rw") and all(map(is_avss, line.split()[1:3])))]
        body = [re.sub(r"(?<!\w)AVSS(?!\w)", "AVSS__port", line) for line in body]
        places["AVSS__port"] = places.pop("AVSS")
        port = {"AVSS": "AVSS__port"}
        extra += [f"Ravss{n} {port.get(a, a)} {port.get(b, b)} {max(ohms, 1e-3):.6g}"
                  for n, (a, b, ohms) in enumerate(resistors) if a != b]

        # Tie the edge pins to the supply and the tap to TAP
        pins, tap = avss_labels()
        for n, pin in enumerate(pins):
            node, distance = nearest(places, pin)
            extra.append(f"Rpin{n} {node} AVSS 1m")
            print(f"rc_check: edge pin at ({pin[0]:.2f}, {pin[1]:.2f}) um on {node}, {distance:.2f} um away",
                  flush=True)
        if tap is None:
            print("rc_check: no return tap drawn, so the bias mirror sits on the supply pins", flush=True)
        else:
            tap_node, distance = nearest(places, tap)
            print(f"rc_check: return tap at ({tap[0]:.2f}, {tap[1]:.2f}) um on {tap_node}, "
                  f"{distance:.2f} um away", flush=True)
        print(f"rc_check: {len(resistors)} AVSS resistors, {len(pins)} edge pins", flush=True)

    # Average the sources' own AVSS terminals, weighted by width
    sources = []
    for line in body:
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and words[5] == "sg13_hv_nmos" \
                and re.match(r"VBN(__|$)", words[2]) and is_avss(words[3]):
            sources.append((words[3], float(re.search(r"\bw=([\d.]+)u", line)[1])))
    extra += [f"Rmean{n} {node} source_mean {1e10 / width:.6g}" for n, (node, width) in enumerate(sources)]
    print(f"rc_check: {len(sources)} sources averaged", flush=True)

    # Write one netlist with the bias mirror on the tap and one with it on the pins
    paths = {}
    for name, node in (("tap", tap_node), ("pins", "AVSS")):
        paths[name] = env["folder"] / f"cell_array_{name}.spice"
        paths[name].write_text("\n".join([f".subckt cell_array_kelvin {' '.join(ports)} TAP", *body, *extra,
                                          f"Vtap TAP {node} 0", ".ends cell_array_kelvin", ""]))
    return paths, wired


def bench():
    """Run code 1023 on the array that signoff extracted, and print its figures."""
    env = environment()
    paths, wired = kelvin_netlist(env)
    sense = SENSE_OHM if wired else 0.0
    body = deck_body(DECK, {".param rsense=0": f".param rsense={sense}"})
    cases = [("tap", "")] + [("pins", "_pins")] * wired
    for case, suffix in cases:
        deck = f"rc_check_{case}"
        try:
            folder = run(deck, "* Maitrim AVSS return check", body, dict(env, netlist=paths[case]))
        except SimulationError as error:
            # Fall back to Sparse where KLU finds no operating point, at about 70 s a run
            print(f"rc_check: {error}; running again with Sparse", flush=True)
            deck += "_sparse"
            folder = run(deck, "* Maitrim AVSS return check", body.replace(KLU, SPARSE),
                         dict(env, netlist=paths[case]))
        log = (folder / f"{deck}.log").read_text(errors="replace")
        for name in FIGURES:
            value = figure(log, name)
            if value is None:
                raise SimulationError(f"{name} missing from {folder / f'{deck}.log'}")
            print(f"{name}{suffix} = {value:.10g}", flush=True)


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    return float(found[-1]) if found else None


def check():
    """Run both extractions at every corner, one ngspice at a time, and compare."""
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        row = {}
        for parasitics in ("rc", "c"):
            out = OUT / f"{parasitics}.{corner}"
            print(f"rc-check: {parasitics} extraction at {corner}", flush=True)
            result = subprocess.run(["signoff", "sim", CONFIG, "rc_check", "--corner", corner, "-j", "1",
                                     "--out", str(out), "-D", f"parasitics={parasitics}"],
                                    cwd=ROOT, capture_output=True, text=True)
            log = result.stdout + result.stderr
            (OUT / f"{parasitics}.{corner}.log").write_text(log)
            command = out / "spec/rc_check" / corner / "command.log"
            text = command.read_text(errors="replace") if command.exists() else log
            names = FIGURES + ["outp_ua_pins"] * (parasitics == "rc")
            row[parasitics] = {name: figure(text, name) for name in names}
            if result.returncode != 0 or row[parasitics]["outp_ua"] is None:
                print(log[-2000:])
                sys.exit(f"rc-check: the {parasitics} run at {corner} failed; see {command}")
        rows.append((corner, row))

    # Print the table
    # The figures are printed for the layout notes; no limit is judged here.
    print()
    print("code 1023, bias mirror on the return tap; the last column puts it on the edge pins instead")
    print("corner      RC uA       C uA   RC-C uA  RC-C %FS   tap uV  sources uV  on pins %FS")
    for corner, row in rows:
        rc, c = row["rc"], row["c"]
        difference = rc["outp_ua"] - c["outp_ua"]
        percent = 100 * difference / FULL_SCALE_UA
        pins = 100 * (rc["outp_ua_pins"] - c["outp_ua"]) / FULL_SCALE_UA
        print(f"{corner:6}  {rc['outp_ua']:9.3f}  {c['outp_ua']:9.3f}  {difference:8.3f}  {percent:8.3f}  "
              f"{rc['tap_uv']:7.1f}  {rc['source_uv']:10.1f}  {pins:11.3f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(bench() if os.environ.get("SIGNOFF_DIR") else check())
    except SimulationError as error:
        sys.exit(f"rc_check: {error}")
