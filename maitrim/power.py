"""Power bench: full DAC and synthesised encoder on a sine"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from maitrim import measure
from maitrim.product import MAITRIM
from maitrim.measure import MeasureError
from maitrim.ngspice import KIT, ROOT, SimulationError, deck_body, environment, run

PERIOD = MAITRIM.period_s
FIRST_RISE = 50e-9
LAUNCH_DELAY = 0.5e-9
EDGE = 100e-12
TONE = 627
RECORD = 8192
FULL_SCALE = 1023

# Average one RTC pointer period once the pipeline holds sine codes, in NRZ mode and then,
# after RTZ_EN rises with word RTZ_FROM, in RTZ mode
FILL_CYCLES = 2
CYCLES = 4
RTZ_FROM = FILL_CYCLES + CYCLES
PLAYED_LSB = 16
STOP = FIRST_RISE + (RTZ_FROM + FILL_CYCLES + CYCLES) * PERIOD + PERIOD / 4

ENCODER = ROOT / "build/synth/rtc_encoder.spice"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ENCODER_PORTS = (["clk", "rst_n"] + [f"code_{bit}" for bit in range(9, -1, -1)] + ["rtc_en", "rtz_en", "test_en"]
                 + [f"test_sel_{bit}" for bit in range(4, -1, -1)]
                 + [f"unit_on_{unit}" for unit in range(31, -1, -1)]
                 + [f"bin_on_{bit}" for bit in range(4, -1, -1)] + ["rtz_on", "VDD", "VSS"])


def sine_code(n):
    """Sample n of the full-scale spectrum tone."""
    middle = FULL_SCALE / 2
    value = round(middle + middle * math.sin(2 * math.pi * TONE * n / RECORD))
    return min(FULL_SCALE, max(0, value))


def launch_time(n):
    """Word n leaves the upstream register just after CLK rising edge n - 1; word 0 stands from reset."""
    return 0.0 if n == 0 else FIRST_RISE + (n - 1) * PERIOD + LAUNCH_DELAY


def code_sources(count):
    """PWL sources and kit buffers for CODE[9:0] and the mode inputs."""
    codes = [sine_code(n) for n in range(count)]
    lines = []
    for bit in range(9, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for n in range(1, count):
            if levels[n] != levels[n - 1]:
                start = launch_time(n)
                points += [(start, levels[n - 1]), (start + EDGE, levels[n])]
        text = " ".join(f"{time * 1e9:.4f}n {'{dvdd}' if level else '0'}" for time, level in points)
        lines.append(f"VCODE{bit} codesrc{bit} 0 pwl({text})")
        lines.append(f"XBCODE{bit} code{bit} codesrc{bit} bdvdd 0 sg13g2_buf_2")

    # Tie the mode inputs: RTC on, test mode off, RTZ from word RTZ_FROM
    lines.append("VRTCEN rtcsrc 0 {dvdd}")
    lines.append("XBRTCEN rtc_en rtcsrc bdvdd 0 sg13g2_buf_2")
    start = launch_time(RTZ_FROM) * 1e9
    lines.append(f"VRTZEN rtzsrc 0 pwl(0 0 {start:.4f}n 0 {start + EDGE * 1e9:.4f}n {{dvdd}})")
    lines.append("XBRTZEN rtz_en rtzsrc bdvdd 0 sg13g2_buf_2")
    lines.append("XBTESTEN test_en 0 bdvdd 0 sg13g2_buf_2")
    for bit in range(4, -1, -1):
        lines.append(f"XBTESTSEL{bit} test_sel{bit} 0 bdvdd 0 sg13g2_buf_2")
    return "\n".join(wrap(line) for line in lines) + "\n", codes


def wrap(line, width=100):
    """Break a long SPICE line into continuation lines."""
    words = line.split(" ")
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current += " " + word
    out.append(current)
    return "\n".join(out)


def subcircuits(path):
    """Map each .subckt name in a SPICE file, in lower case, to its text."""
    blocks, name, lines = {}, None, []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def encoder_cells(encoder, kit, netlist):
    """Kit cells that the encoder instantiates and signoff's netlist does not define."""
    for path in (encoder, kit, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such netlist" + ("; run make synth" if path == encoder else ""))
    header = subcircuits(encoder).get("rtc_encoder")
    if header is None:
        raise SimulationError(f"{encoder}: no subcircuit rtc_encoder")

    # Check the port order that the deck wires
    ports, body = [], []
    for line in header.splitlines()[1:]:
        if line.startswith("+") and not body:
            ports += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            body.append(line.split())
    ports = header.splitlines()[0].split()[2:] + ports
    if ports != ENCODER_PORTS:
        raise SimulationError(f"{encoder}: ports differ from the order that benches/power.sp wires")

    # Take every cell type that the netlist lacks from the kit
    used = sorted({words[-1].lower() for words in body if words[0].lower().startswith("x")})
    defined = set(subcircuits(netlist))
    library = subcircuits(kit)
    missing = [cell for cell in used if cell not in defined and cell not in library]
    if missing:
        raise SimulationError(f"{kit}: no subcircuit for {', '.join(missing)}")
    taken = [cell for cell in used if cell not in defined]
    text = "* Kit cells of the encoder that the bench netlist lacks\n"
    text += "\n".join(library[cell] for cell in taken) + "\n"
    return text, len(used), len(taken)


def rising_edges(time, value, level):
    above = value >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    rise = value[starts + 1] - value[starts]
    return time[starts] + (level - value[starts]) * (time[starts + 1] - time[starts]) / rise


def window_mean(time, value, start, stop):
    """Time average of a record from start to stop, trapezoidal on the saved points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def power_figures(path, vdd, dvdd, start, cycles, period=PERIOD):
    """Average supply power over whole clock cycles, from the CLK rising edge nearest start."""
    data = measure.read_columns(path, ["i(vavdd)", "i(vdvdd)", "v(clk)"])
    time = data["time"]
    edges = rising_edges(time, data["v(clk)"], dvdd / 2)
    first = np.nonzero(np.abs(edges - start) < period / 4)[0]
    if first.size != 1:
        raise MeasureError(f"{path}: no single CLK rising edge near {start * 1e9:.2f} ns")
    window = edges[first[0]:first[0] + cycles + 1]
    if window.size != cycles + 1:
        raise MeasureError(f"{path}: {window.size - 1} whole clock cycles after {start * 1e9:.2f} ns, "
                           f"{cycles} needed")
    if np.any(np.abs(np.diff(window) - period) > 0.02 * period):
        raise MeasureError(f"{path}: CLK period strays from {period * 1e9:.2f} ns in the window")

    # Supply current flows out of the positive terminal, so ngspice reads it negative
    figures = {}
    for name, column, volts in (("avdd_mw", "i(vavdd)", vdd), ("dvdd_mw", "i(vdvdd)", dvdd)):
        value = -volts * window_mean(time, data[column], window[0], window[-1]) * 1e3
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {column} delivers {value:.4g} mW; a supply must deliver power")
        figures[name] = value
    figures["total_mw"] = figures["avdd_mw"] + figures["dvdd_mw"]
    return figures, (float(window[0]), float(window[-1]))


def played_error_lsb(path, codes, period=PERIOD):
    """Largest distance of OUTP from the played codes, read before each next switching edge."""
    data = measure.read_columns(path, ["i(vsensep)"])
    time, outp = data["time"], data["i(vsensep)"]

    # Word n reaches the switches at the CLK falling edge after rising edge n + 1
    reads = []
    for n, code in enumerate(codes):
        end = FIRST_RISE + (n + 2.5) * period - 0.2e-9
        if end > time[-1]:
            break
        reads.append((measure.settled_value(time, outp, end), code * measure.LSB))
    if not reads:
        raise MeasureError(f"{path}: the record ends before the first code reaches the output")
    measured, ideal = zip(*reads)
    return measure.error_lsb(measured, ideal), len(reads)


def supply_volts(name):
    text = os.environ.get(name)
    if text is None:
        raise SimulationError(f"{name} unset")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text!r} is not a number") from None


def main():
    try:
        env = environment()
        vdd, dvdd = supply_volts("SIGNOFF_VDD"), supply_volts("SIGNOFF_DVDD")
        folder = env["folder"]
        folder.mkdir(parents=True, exist_ok=True)

        # Write the encoder's kit cells and the sine inputs
        cells, used, taken = encoder_cells(ENCODER, KIT_CELLS, env["netlist"])
        (folder / "encoder_cells.spice").write_text(cells)
        print(f"encoder: {used} kit cell types, {taken} taken from the kit, {used - taken} from the netlist",
              flush=True)
        count = RTZ_FROM + FILL_CYCLES + CYCLES + 2
        inputs, codes = code_sources(count)
        (folder / "power_inputs.sp").write_text(inputs)
        print(f"codes: {', '.join(str(code) for code in codes)}", flush=True)

        # Simulate the window
        body = deck_body(ROOT / "benches/power.sp", {"tran 50p 175n": f"tran 50p {STOP * 1e9:.1f}n"})
        print(f"vdd {vdd} V, dvdd {dvdd} V, transient to {STOP * 1e9:.1f} ns", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run("power", "* Maitrim power", body, env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"ngspice took {cpu:.0f} s of CPU", flush=True)

        # Average over whole cycles after the pipeline fills, in each mode
        figures = {}
        for prefix, first in (("", FILL_CYCLES), ("rtz_", RTZ_FROM + FILL_CYCLES)):
            mode, (begin, end) = power_figures(folder / "power.txt", vdd, dvdd, FIRST_RISE + first * PERIOD, CYCLES)
            figures.update({prefix + name: value for name, value in mode.items()})
            print(f"{'RTZ' if prefix else 'NRZ'}: averaged {CYCLES} clock cycles from {begin * 1e9:.2f} to "
                  f"{end * 1e9:.2f} ns", flush=True)

        # Check that the DAC played the sine, since a stalled encoder would also draw little
        error, count = played_error_lsb(folder / "power.txt", codes)
        print(f"OUTP within {error:.2f} LSB of {count} played codes", flush=True)
        if error > PLAYED_LSB:
            raise MeasureError(f"OUTP strays {error:.1f} LSB from the played codes (at most {PLAYED_LSB})")
    except (MeasureError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("total_mw", "avdd_mw", "dvdd_mw", "rtz_total_mw", "rtz_avdd_mw", "rtz_dvdd_mw"):
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
