"""Plots of the bench records"""

import argparse
import sys
from pathlib import Path

import numpy as np

from maitrim import measure, post, stimulus, trim
from maitrim.measure import MeasureError

CORNERS = ("tt", "slow", "fast")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def sample_folders(bench_folder, name):
    """Each sample's run folder that holds the named record."""
    folders = sorted(Path(bench_folder).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    folders = [folder for folder in folders if (folder / name).is_file()]
    if not folders:
        raise MeasureError(f"{bench_folder}: no sample holds {name}")
    return folders


def function_plot(folder, output):
    plt = pyplot()
    data = measure.read_columns(Path(folder) / "function.txt", ["i(vsensep)", "i(vsensen)"])
    time = data["time"]
    codes = np.array(stimulus.ramp_codes() + stimulus.sine_codes(), float)
    readp = np.array([post.settled_sample(time, data["i(vsensep)"], n) for n in range(len(codes))])

    # Draw waveforms and settled error
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    upper.plot(time * 1e6, data["i(vsensep)"] * 1e3, label="OUTP")
    upper.plot(time * 1e6, data["i(vsensen)"] * 1e3, label="OUTN")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("current (mA)")
    upper.legend(loc="upper right")
    lower.plot(np.arange(len(codes)), (readp - codes * measure.LSB) / measure.LSB, "o", markersize=3)
    lower.set_xlabel("sample (64 ramp, then 64 sine)")
    lower.set_ylabel("OUTP error (LSB)")
    lower.grid(True)
    save(figure, output)


def linearity_plot(bench_folder, output):
    plt = pyplot()

    # Take the sample with the largest INL
    records = {}
    for folder in sample_folders(bench_folder, "transfer.txt"):
        records[folder.name] = np.loadtxt(folder / "transfer.txt")
    worst = max(records, key=lambda name: np.max(np.abs(records[name][:, 3])))
    code, dnl, inl = records[worst][:, 0], records[worst][:, 2], records[worst][:, 3]

    # Draw DNL and INL against code
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(code[1:], dnl[1:], linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Static linearity, RTC off, untrimmed: {worst.replace('_', ' ')} of {len(records)}, "
                    f"worst INL", fontsize=9)
    lower.plot(code, inl, linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(True)
    save(figure, output)


def spectrum_plot(bench_folder, output):
    from maitrim import spectrum
    plt = pyplot()

    # Take the sample with the lowest SFDR, RTC on
    lowest, chosen = None, None
    for folder in sample_folders(bench_folder, "spectrum.txt"):
        data = np.loadtxt(folder / "spectrum.txt")
        sfdr = -np.max(np.delete(data[1:, 1], spectrum.TONE_BIN - 1))
        if lowest is None or sfdr < lowest:
            lowest, chosen = sfdr, (folder.name, data)
    name, data = chosen

    # Draw both codings in both modes
    figure, axes = plt.subplots(2, 2, figsize=(9, 5), sharex=True, sharey=True)
    panels = ((1, "NRZ, RTC on"), (2, "NRZ, plain thermometer"), (3, "RTZ, RTC on"), (4, "RTZ, plain thermometer"))
    if data.shape[1] < 5:
        raise ValueError(f"{name}: the spectrum record has no RTZ columns")
    for axis, (column, title) in zip(axes.flat, panels):
        axis.plot(data[1:, 0] / 1e6, data[1:, column], linewidth=0.5)
        axis.set_ylim(-140, 5)
        axis.grid(True)
        axis.set_title(f"Model, {title}", fontsize=9)
    for axis in axes[:, 0]:
        axis.set_ylabel("dBc")
    for axis in axes[1, :]:
        axis.set_xlabel("frequency (MHz)")
    figure.suptitle(f"{name.replace('_', ' ')}: 32 averaged periodograms of 8192", fontsize=9)
    save(figure, output)


def step_plot(folder, output):
    plt = pyplot()
    data = measure.read_columns(Path(folder) / "step.txt", ["i(vsensep)", "i(vsensen)"])
    time = data["time"]

    # Draw the major carry and the full-scale steps, each from its step up to the edge after its step back
    codes = stimulus.step_codes()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    for axis, first, title in ((left, codes.index(512), "major carry 511 to 512 and back"),
                               (right, codes.index(1023), "full scale 0 to 1023 and back")):
        start, end = post.switch_edge(first) - 5e-9, post.switch_edge(first + 2) - 0.5e-9
        window = (time >= start) & (time <= end)
        for name, label in (("i(vsensep)", "OUTP"), ("i(vsensen)", "OUTN")):
            axis.plot(time[window] * 1e9, data[name][window] * 1e6, label=label, linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(True)
    left.set_ylabel("current (uA)")
    right.legend(loc="center right")
    save(figure, output)


def rtz_step_plot(folder, output):
    plt = pyplot()
    data = measure.read_columns(Path(folder) / "step.txt", ["i(vsensep)", "i(vsensen)", "v(xh.xdac.iso)"])
    time = data["time"]

    # Draw the RTZ part of the record, from the mode change to its end, with ISO below
    nrz, rtz = stimulus.step_codes(), stimulus.rtz_step_codes()
    start, end = post.switch_edge(len(nrz)) - 5e-9, post.switch_edge(len(nrz) + len(rtz)) - 0.5e-9
    window = (time >= start) & (time <= end)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True, height_ratios=(3, 1))
    for name, label in (("i(vsensep)", "OUTP"), ("i(vsensen)", "OUTN")):
        upper.plot(time[window] * 1e9, data[name][window] * 1e6, label=label, linewidth=0.8)
    upper.set_ylabel("current (uA)")
    upper.set_title(f"RTZ mode, codes {', '.join(str(code) for code in rtz)}", fontsize=9)
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(time[window] * 1e9, data["v(xh.xdac.iso)"][window], color="gray", linewidth=0.8)
    lower.set_ylabel("ISO (V)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True)
    save(figure, output)


def trim_plot(bench_folder, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.5))
    codes = np.arange(trim.CODES)
    for corner in CORNERS:
        true, tester, load = post.trim_table(Path(bench_folder) / corner)
        axis.plot(codes, true * 1e6, "o-", markersize=3, label=f"{corner} ({load:.0f} ohm load)")
    axis.axhline(trim.FULL_SCALE_A * 1e6, color="gray", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale at code 1023 (uA)")
    axis.grid(True)
    axis.legend(fontsize=8)
    save(figure, output)


def all_plots(run_folder, output_folder):
    """Every datasheet plot from one signoff run of signoff/maitrim.toml."""
    spec, output = Path(run_folder) / "spec", Path(output_folder)
    output.mkdir(parents=True, exist_ok=True)
    linearity_plot(spec / "linearity", output / "linearity.png")
    spectrum_plot(spec / "spectrum", output / "spectrum.png")
    step_plot(spec / "step" / "tt", output / "step_tt.png")
    rtz_step_plot(spec / "step" / "tt", output / "step_rtz_tt.png")
    trim_plot(spec / "trim", output / "trim.png")
    function_plot(spec / "function" / "tt", output / "function_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot bench records")
    parser.add_argument("bench", choices=["all", "function"])
    parser.add_argument("folder", help="signoff run folder (all) or the bench's run folder (function)")
    parser.add_argument("output", help="folder (all) or PNG file (function)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "all":
            all_plots(args.folder, args.output)
        else:
            function_plot(args.folder, args.output)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
