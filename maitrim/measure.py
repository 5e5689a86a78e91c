"""Waveform readers for the DAC benches"""

from pathlib import Path

import numpy as np

from maitrim.product import MAITRIM

LSB = MAITRIM.lsb_a


class MeasureError(RuntimeError):
    """A record that can't give the figure asked of it."""


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable number ({error})") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time"] + list(names) if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: columns[name.lower()] for name in ["time"] + list(names)}


def read_print_table(path, names, rows):
    """Read vectors that ngspice's print wrote to a file, one row an index."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    header, values = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "Index":
            header = [name.lower() for name in fields[1:]]
        elif header and fields and fields[0].isdigit():
            if int(fields[0]) != len(values) or len(fields) != len(header) + 1:
                raise MeasureError(f"{path}: row '{line.strip()}' is out of order or incomplete")
            try:
                values.append([float(field) for field in fields[1:]])
            except ValueError:
                raise MeasureError(f"{path}: unreadable row '{line.strip()}'") from None
    if header is None or len(values) != rows:
        raise MeasureError(f"{path}: {len(values)} rows where {rows} are expected")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    data = np.array(values)
    return {name: data[:, header.index(name.lower())] for name in names}


def settled_value(time, value, end, window=1e-9):
    """Mean of a record over the window that closes at end."""
    if end - window < time[0] or end > time[-1]:
        raise MeasureError(f"window {end - window:.3e} to {end:.3e} s lies outside the record")
    grid = np.linspace(end - window, end, 101)
    return float(np.mean(np.interp(grid, time, value)))


def error_lsb(measured, ideal, lsb=LSB):
    """Largest distance from the ideal values, in LSB."""
    measured, ideal = np.asarray(measured, float), np.asarray(ideal, float)
    if measured.shape != ideal.shape or measured.size == 0:
        raise MeasureError(f"{measured.size} readings against {ideal.size} ideal values")
    return float(np.max(np.abs(measured - ideal)) / lsb)


def fit_error_lsb(codes, measured):
    """Largest distance from the record's own least-squares line, in that line's LSB."""
    codes, measured = np.asarray(codes, float), np.asarray(measured, float)
    if codes.shape != measured.shape or len(set(codes)) < 2:
        raise MeasureError("a straight line needs readings at two codes or more")
    slope, offset = np.polyfit(codes, measured, 1)
    if slope == 0:
        raise MeasureError("the record does not move with the code")
    return float(np.max(np.abs(measured - (offset + slope * codes))) / abs(slope))


def settle_time(time, value, edge, end, band, window=0.5e-9):
    """Time from edge to the last saved point outside band of the final value, 0 if none."""
    if not time[0] <= edge < end <= time[-1]:
        raise MeasureError(f"step window {edge:.3e} to {end:.3e} s lies outside the record")
    final = settled_value(time, value, end, window)
    inside = (time > edge) & (time <= end)
    outside = inside & (np.abs(value - final) > band)
    if not np.any(outside):
        return 0.0
    return float(time[outside][-1] - edge)


def correctable_range(gains, middle=16, tolerance=0.01):
    """Ends of the contiguous range of untrimmed error that some trim code brings within tolerance.

    gains holds the full scale at each trim code; an error e is correctable when some code k
    gives |(1 + e) gains[k] / gains[middle] - 1| <= tolerance.
    """
    gains = np.asarray(gains, float)
    if gains.ndim != 1 or gains.size <= middle or np.any(gains <= 0):
        raise MeasureError(f"a trim table needs {middle + 1} positive entries or more")
    ratio = gains / gains[middle]
    intervals = sorted(((1 - tolerance) / r - 1, (1 + tolerance) / r - 1) for r in ratio)
    low, high = None, None
    for start, stop in intervals:
        if start <= 0 <= stop and low is None:
            low, high = start, stop
    if low is None:
        raise MeasureError("no trim code corrects an error of zero")

    # Grow both ends while the intervals overlap
    grown = True
    while grown:
        grown = False
        for start, stop in intervals:
            if start <= high and stop > high:
                high, grown = stop, True
            if stop >= low and start < low:
                low, grown = start, True
    return low, high


def level_crossings(time, value, level, rising):
    """Times at which a record crosses a level in one direction, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value < level
    starts = np.nonzero((below[:-1] & ~below[1:]) if rising else (~below[:-1] & below[1:]))[0]
    step = value[starts + 1] - value[starts]
    return time[starts] + (level - value[starts]) * (time[starts + 1] - time[starts]) / step


def falling_edges(time, value, level=None):
    """Times at which a record falls through a level, its mid-swing by default, interpolated."""
    if level is None:
        level = (np.max(value) + np.min(value)) / 2
    return level_crossings(time, value, level, rising=False)


def edge_near(edges, nominal, window):
    """The one edge within a window of a nominal time."""
    near = np.asarray(edges)[np.abs(np.asarray(edges) - nominal) <= window]
    if near.size != 1:
        raise MeasureError(f"{near.size} CLK falling edges within {window * 1e9:g} ns of {nominal * 1e9:.3f} ns, "
                           f"where one is expected")
    return float(near[0])
