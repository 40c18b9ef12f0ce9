"""Plot the waveforms of one demo frame (benches/demo.sp writes frame_waves.txt) into a PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(waves_path, png_path, title):
    data = np.loadtxt(waves_path)
    if data.ndim != 2 or data.shape[1] != 8:
        sys.exit(f"plot_frame: {waves_path} does not hold four waveforms")
    time_us = data[:, 0] * 1e6
    traces = [
        (data[:, 1], "integrator output"),
        (data[:, 3], "PGA output"),
        (data[:, 5], "OUT (S/H)"),
        (data[:, 7], "SAR input"),
    ]

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for values, label in traces:
        axes.plot(time_us, values, label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_frame.py WAVES PNG TITLE")
    main(*sys.argv[1:])
