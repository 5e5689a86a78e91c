#!/usr/bin/env python3
"""Current density of single sg13_hv_nmos fingers against width, from an ngspice sweep."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PART_UM = 7.92

# Widths that the array and the bias diode need, in 7.92 um parts, with their use
TARGETS = {
    "binary 4 uA": 0.5,
    "binary 2 uA": 0.25,
    "binary 1 uA": 0.125,
    "diode fixed finger": 27 / 24,
    "trim segment 4": 16 / 24,
    "trim segment 3": 8 / 24,
    "trim segment 2": 4 / 24,
    "trim segment 1": 2 / 24,
    "trim segment 0": 1 / 24,
}


def sweep(folder):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = (HERE / "width.sp").read_text().split("\n", 1)
    header = f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
    (folder / "width.cir").write_text(title + "\n" + header + body)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(["ngspice", "-b", "width.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "width.log").write_text(result.stdout + result.stderr)
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(points) != 97:
        sys.exit(f"ngspice failed, see {folder / 'width.log'}")
    data = np.array(points, float)
    return data[:, 0] * 1e6, data[:, 1]


def width_for(parts, widths, density):
    """Width whose current is the given share of one 7.92 um part."""
    current = widths * density / PART_UM
    return float(np.interp(parts, current, widths))


def main():
    widths, density = sweep(Path(os.environ.get("TMPDIR", "/tmp")) / "maitrim-width")
    table = HERE / "tables" / "width_hv_nmos_tt.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["w_um", "density_rel"])
        for width, value in zip(widths, density):
            writer.writerow([f"{width:.2f}", f"{value:.5f}"])
    print(f"wrote {table.relative_to(HERE.parent)}")
    for name, parts in TARGETS.items():
        print(f"{name:20s} {parts * PART_UM:6.3f} um drawn as {width_for(parts, widths, density):6.3f} um")


if __name__ == "__main__":
    main()
