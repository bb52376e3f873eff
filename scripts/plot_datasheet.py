#!/usr/bin/env python3
"""Datasheet curves from a signoff run of signoff/cdc.toml"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (5.0, 3.0)


def read_table(path, columns):
    """Read a CSV file and return its named columns as lists of floats."""
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in columns):
        sys.exit(f"plot_datasheet: {path} lacks the columns {', '.join(columns)}")
    return [[float(row[name]) for row in rows] for name in columns]


def save(figure, name):
    figure.tight_layout()
    target = ROOT / "doc" / name
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"plot_datasheet: wrote {target}")


def main(run):
    corner = run / "spec" / "model" / "tt"
    sensor, error, inl = read_table(corner / "sweep.csv", ["cx_pf", "error_ff", "inl_ff"])

    # Plot the model's reading error and INL over 4 to 8 pF
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sensor, error, ".", markersize=1.5)
    axes.set_xlabel("Sensor capacitance (pF)")
    axes.set_ylabel("Reading error (fF)")
    axes.set_title("Reading error, model at tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(figure, "datasheet_error.png")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sensor, inl, ".", markersize=1.5)
    axes.set_xlabel("Sensor capacitance (pF)")
    axes.set_ylabel("INL (fF)")
    axes.set_title("INL against the 4.0 to 8.0 pF line, model at tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(figure, "datasheet_inl.png")

    # Plot the supply currents through the wake-up run, one point a clock cycle
    time, supply, reference = read_table(run / "spec" / "wakeup" / "tt" / "supply.csv",
                                         ["time_us", "vdda_na", "vref_na"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([value / 1000 for value in time], [value / 1000 for value in supply], label="VDDA", linewidth=0.8)
    axes.plot([value / 1000 for value in time], [value / 1000 for value in reference], label="VREF", linewidth=0.8)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Current, mean of each cycle (uA)")
    axes.set_title("Conversion, power-down and wake-up at tt, 7.69 pF", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, "datasheet_supply.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER (for example build/signoff/cdc)")
    main(Path(sys.argv[1]))
