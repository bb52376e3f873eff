#!/usr/bin/env python3
"""Datasheet table of the converting current by supply and block"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = ".. table of the supply split, start"
END = ".. table of the supply split, end"

# Supplies at tt
VOLTS = 1.8

ROWS = [
    ("VREF", "vref_excitation", "Excitation driver: the sensor, its EXC lead and the driver's gates"),
    ("VREF", "vref_baseline", "Baseline plates and their drivers"),
    ("VREF", "vref_units", "Unit plates of the feedback and their drivers"),
    ("VREF", "vref_rest", "Rest of VREF, outside the leaf cells"),
    ("VDDA", "vdda_ota1", "First integrator's amplifier"),
    ("VDDA", "vdda_ota2", "Second integrator's amplifier"),
    ("VDDA", "vdda_bias", "Bias and VMID buffer"),
    ("VDDA", "vdda_comparators", "Three comparators"),
    ("VDDA", "vdda_strobe", "Strobe driver and threshold plates"),
    ("VDDA", "vdda_phases", "Phase generator"),
    ("VDDA", "vdda_switches", "Switches' gate inverters"),
    ("VDDA", "vdda_rest", "Rest of VDDA, outside the leaf cells"),
]


def read_figures(log, sensor="6p0"):
    """Read the split figures of one conversion from a convert run's log."""
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)_{sensor}_na = (-?[0-9.eE+-]+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    needed = [key for _, key, _ in ROWS] + ["vdda", "vref"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}")
    return figures


def table(figures, source):
    """Write the RST table, with totals and a share of the whole for each row."""
    whole = (figures["vdda"] + figures["vref"]) * VOLTS
    lines = [START, "", f"Written by ``scripts/power_table.py`` from {source}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 50 14 14 12", "",
             "   * - Supply", "     - Block", "     - Current (nA)", "     - Power (uW)", "     - Share"]
    for supply, key, label in ROWS:
        current = figures[key]
        lines += [f"   * - {supply}", f"     - {label}", f"     - {current:.1f}",
                  f"     - {current * VOLTS / 1000:.3f}", f"     - {current * VOLTS / whole:.0%}"]
    for supply in ("VREF", "VDDA"):
        current = figures[supply.lower()]
        lines += [f"   * - {supply}", "     - Total", f"     - {current:.1f}",
                  f"     - {current * VOLTS / 1000:.3f}", f"     - {current * VOLTS / whole:.0%}"]
    lines += ["", END]
    return "\n".join(lines)


def main(run, target, source):
    figures = read_figures(run / "spec" / "convert" / "tt" / "command.log")
    text = target.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        raise ValueError(f"{target} needs one start and one end marker of the table")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    target.write_text(head + table(figures, source) + tail)
    print(f"power_table: wrote the table into {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: power_table.py RUN_FOLDER 'the run, for the table's caption'")
    try:
        main(Path(sys.argv[1]), ROOT / "doc" / "datasheet.rst", sys.argv[2])
    except ValueError as error:
        sys.exit(f"power_table: {error}")
