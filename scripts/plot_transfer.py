"""Plot the model's transfer at tt, slow and fast (benches/transfer.tcl writes transfer.csv) into a PNG."""
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "slow", "fast")
COLUMNS = ("charge_pc", "range", "out_pct", "error_pct")


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"plot_transfer: missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            sys.exit(f"plot_transfer: {path} lacks one of {', '.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        sys.exit(f"plot_transfer: {path} holds no frame")
    columns = {name: [] for name in COLUMNS}
    for line, row in enumerate(rows, start=2):
        for name in COLUMNS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                sys.exit(f"plot_transfer: {path} line {line}: {name} '{row[name]}' is not a number")
            if not math.isfinite(value):
                sys.exit(f"plot_transfer: {path} line {line}: {name} is not finite")
            columns[name].append(value)
    return columns


def main(runs, png_path, title, corners):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4), dpi=80)
    for corner in corners:
        data = read(os.path.join(runs, corner, "spec", "transfer", corner, "transfer.csv"))
        axes[0].plot(data["charge_pc"], data["out_pct"], linewidth=1, label=corner)
        axes[1].step(data["charge_pc"], data["range"], where="post", linewidth=1, label=corner)
        axes[2].plot(data["charge_pc"], data["error_pct"], linewidth=1, label=corner)
    axes[0].set_ylabel("output (% FS)")
    axes[1].set_ylabel("range")
    axes[2].set_ylabel("trimmed error (%)")
    axes[2].set_xlabel("charge (pC)")
    axes[2].set_xscale("log")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="upper left")
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_transfer.py RUNS PNG TITLE [CORNER ...]")
    main(*sys.argv[1:4], sys.argv[4:] or CORNERS)
