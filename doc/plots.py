import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("tt", "tab:green"), ("ss", "tab:blue"), ("ff", "tab:red"))


def read_csv(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        return [{name: float(row[name]) for name in columns} for row in reader]


def samples(run, corner, name):
    paths = sorted((Path(run) / "spec" / "trim").glob(f"{corner}_sample_*/{name}"))
    if not paths:
        raise ValueError(f"{run}: no {name} of the trim bench at {corner}")
    return paths


def spread(run, corner, name, column, supplies=None):
    """Lowest and highest value of column at each temperature over every sample (and supply)."""
    values = defaultdict(list)
    for path in samples(run, corner, name):
        for row in read_csv(path, ("vdd", "temp", column)):
            if supplies is None or row["vdd"] in supplies:
                values[row["temp"]].append(row[column])
    temps = sorted(values)
    return temps, [min(values[t]) for t in temps], [max(values[t]) for t in temps], len(samples(run, corner, name))


def error_plot(run, output):
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 8.2), sharex=True)
    for axis, column, title in ((axes[0], "untrimmed_c", "typical master curve, no trim"),
                                (axes[1], "one_point_c", "one-point gain trim at 25 C, 1.8 V"),
                                (axes[2], "trimmed_c", "two-point trim at 25 and 70 C, 1.8 V")):
        for corner, colour in CORNERS:
            temps, low, high, count = spread(run, corner, "trimmed.csv", column)
            axis.fill_between(temps, low, high, color=colour, alpha=0.3, label=f"{corner}, {count} samples")
        axis.set_ylabel("error (C)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.3)
    for axis in axes[1:]:
        for limit in (-2.5, 2.5):
            axis.axhline(limit, color="black", linewidth=0.8)
    axes[2].set_xlabel("temperature (C)")
    axes[0].legend(fontsize=8)
    figure.suptitle("reading error at 1.62, 1.8 and 1.98 V, extracted blocks, model (trim bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def density_plot(run, output):
    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    for corner, colour in CORNERS:
        temps, low, high, count = spread(run, corner, "sweep.csv", "mu")
        axis.fill_between(temps, low, high, color=colour, alpha=0.35, label=f"{corner}, {count} samples")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("3 dVGS / VGS1")
    axis.set_title("dc bit density at 1.62 to 1.98 V, extracted front end with the sampled load (trim bench)", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a trim bench run")
    parser.add_argument("run", help="the --out folder of signoff sim of the trim bench at tt, ss and ff")
    parser.add_argument("folder", help="where the pictures go")
    options = parser.parse_args(arguments)
    try:
        error_plot(options.run, Path(options.folder) / "trimmed_error.png")
        density_plot(options.run, Path(options.folder) / "bit_density.png")
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
