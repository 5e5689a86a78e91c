"""Plots of the bench records"""

import argparse
import sys
from pathlib import Path

import numpy as np

from maitrim import measure, post, stimulus


def function_plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bench record")
    parser.add_argument("bench", choices=["function"])
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    function_plot(args.folder, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
