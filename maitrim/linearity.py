"""Linearity bench: mismatch deck and static assembly"""

import re
import sys
from pathlib import Path

import numpy as np

from maitrim import blocks, model, records
from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, environment
from maitrim.product import MAITRIM as PRODUCT

SOURCES = ROOT / "spice/source_array.sp"

# Checks on every sample
PELGROM_FACTOR = 1.5
EQUAL_SPREAD = 1e-5


def number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if match is None:
        raise ModelError(f"unreadable SPICE number '{text}'")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def source_parts(path=SOURCES):
    """Width and length in um of each cell's source devices, keyed by the array port (D0, DB4)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    devices, ports = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "source_array":
            ports = []
        elif ports is not None and words and words[0].lower() == ".ends":
            break
        elif ports is not None and words and words[0].lower().startswith("x") and "sg13_hv_nmos" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            devices.append((words[1:5], number(sizes["w"]) * 1e6, number(sizes["l"]) * 1e6))
    if not devices:
        raise ModelError(f"{path}: no sg13_hv_nmos in subcircuit source_array")

    # Follow each cascode from its drain port down to the source device under it
    parts = {}
    sources = {nodes[0]: (width, length) for nodes, width, length in devices if nodes[1].upper() == "VBN"}
    for nodes, width, length in devices:
        if nodes[1].upper() == "VCASN":
            if nodes[2] not in sources:
                raise ModelError(f"{path}: no source device under the cascode on {nodes[2]}")
            parts.setdefault(nodes[0].upper(), []).append(sources[nodes[2]])
    return parts


def pelgrom_estimate(points):
    """Unit sigma that the kit's coefficients give at the array's gm/ID, as a fraction."""
    ratio = model.gm_over_id(points[records.ALL_OFF], points["raised"])
    parts = source_parts()
    if "D0" not in parts:
        raise ModelError(f"{SOURCES}: no source devices for D0")
    return model.cell_sigma(parts["D0"], ratio)


def check_mismatch(cells, estimate):
    """Refuse a sample whose units are equal, or whose spread is far from the Pelgrom estimate."""
    spread = (np.max(cells.units) - np.min(cells.units)) / np.mean(cells.units)
    if spread < EQUAL_SPREAD:
        raise ModelError(f"the units differ by {spread:.1e} of their mean: no mismatch was applied")
    sigma = model.unit_sigma(cells)
    if not 1 / PELGROM_FACTOR <= sigma / estimate <= PELGROM_FACTOR:
        raise ModelError(f"unit sigma {sigma * 100:.4f}% is {sigma / estimate:.2f} times the Pelgrom "
                         f"estimate {estimate * 100:.4f}%, outside a factor of {PELGROM_FACTOR}")
    return sigma


def write_transfer(path, transfer, dnl, inl):
    """Save the OUTP current, DNL and INL of every code for the plots; DNL of code 0 is written as 0."""
    columns = np.column_stack([np.arange(transfer.size), transfer, np.concatenate([[0.0], dnl]), inl])
    np.savetxt(path, columns, header="code outp_a dnl_lsb inl_lsb", fmt=["%d", "%.10e", "%.6f", "%.6f"])


def main():
    try:
        env = environment()
        points, cells = blocks.run_cells(env)
        curve = blocks.run_output_curve(env)
        off = points[records.ALL_OFF]

        # Estimate the spread from the kit's coefficients
        ratio = model.gm_over_id(off, points["raised"])
        parts = source_parts()
        if "D0" not in parts or any(f"DB{bit}" not in parts for bit in range(PRODUCT.binary_bits)):
            raise ModelError(f"{SOURCES}: no source devices for D0 or a binary cell")
        estimate = model.cell_sigma(parts["D0"], ratio)
        binary_estimates = [model.cell_sigma(parts[f"DB{bit}"], ratio) for bit in range(PRODUCT.binary_bits)]
        print(f"array gm/ID {ratio:.3f} /V (overdrive 2 ID/gm {2 / ratio * 1e3:.0f} mV), "
              f"unit of {len(parts['D0'])} parts of {parts['D0'][0][0]:g} um x {parts['D0'][0][1]:g} um", flush=True)

        # Assemble the static transfer with RTC off, through the output curve
        transfer = model.static_transfer(cells, curve=curve, leakage_a=off["outp"])
        dnl, inl = model.dnl(transfer), model.inl(transfer)
        lsb = model.endpoint_lsb(transfer)
        sigma = model.unit_sigma(cells)
        errors = model.binary_errors(cells)
        write_transfer(env["folder"] / "transfer.txt", transfer, dnl, inl)

        # Report the cells
        print(f"units: mean {np.mean(cells.units) * 1e6:.4f} uA, lowest {np.min(cells.units) * 1e6:.4f} uA "
              f"(unit {np.argmin(cells.units)}), highest {np.max(cells.units) * 1e6:.4f} uA "
              f"(unit {np.argmax(cells.units)})", flush=True)
        print("binary cell  current uA  off share %  Pelgrom sigma %", flush=True)
        for bit in range(PRODUCT.binary_bits):
            print(f"bit {bit}        {cells.binary[bit] * 1e6:10.4f}  {errors[bit] * 100:+11.3f}  "
                  f"{binary_estimates[bit] * 100:15.3f}", flush=True)
        print(f"endpoint LSB {lsb * 1e6:.5f} uA, full scale {transfer[-1] * 1e6:.3f} uA untrimmed, "
              f"OUTP at {curve.supply_v - curve.load_p_ohm * transfer[-1]:.4f} V", flush=True)
        print(f"worst DNL {dnl[np.argmax(np.abs(dnl))]:+.4f} LSB into code {np.argmax(np.abs(dnl)) + 1}, "
              f"worst INL {inl[np.argmax(np.abs(inl))]:+.4f} LSB at code {np.argmax(np.abs(inl))}", flush=True)
        print(f"unit sigma {sigma * 100:.4f}%, Pelgrom estimate {estimate * 100:.4f}%", flush=True)

        # Refuse a sample without mismatch or far from the estimate
        check_mismatch(cells, estimate)
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {model.worst(dnl):.5g}")
    print(f"inl_lsb = {model.worst(inl):.5g}")
    print(f"unit_sigma_pct = {sigma * 100:.5g}")
    print(f"pelgrom_sigma_pct = {estimate * 100:.5g}")
    for bit in range(PRODUCT.binary_bits):
        print(f"binary{bit}_error_pct = {errors[bit] * 100:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
