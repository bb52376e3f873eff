#!/usr/bin/env python3
"""Fit the fine estimate's constants on the ideal loop"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/bench/cdc_fit_tb.sv", "model/cdc_loop.sv", "rtl/cdc_ctrl.sv"]
TRIANGLE = 76 * 77 // 2
CODES_PER_UNIT = 1024
FRACTION = 24

_POINT = re.compile(r"^point ([-+0-9.eE]+) (\d+) ([0-3]) ([0-3])$")


class FitError(Exception):
    pass


def read_points(text):
    """Return x, S, L78 and L79 of every conversion that the fit bench printed."""
    if re.search(r"^FAIL", text, re.M):
        raise FitError("the fit bench failed: " + re.search(r"^FAIL.*$", text, re.M)[0])
    rows = []
    for line in text.splitlines():
        if line.startswith("point"):
            match = _POINT.match(line.strip())
            if not match:
                raise FitError(f"garbled line from the fit bench: {line.strip()}")
            rows.append((float(match[1]), int(match[2]), int(match[3]), int(match[4])))
    if len(rows) < 10:
        raise FitError(f"the fit bench printed {len(rows)} conversions, too few to fit three constants")
    return rows


def solve(matrix, vector):
    """Solve a small linear system by elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-9 * scale:
            raise FitError("the levels L78 and L79 do not vary enough to fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [value - factor * lead for value, lead in zip(rows[index], rows[column])]
    solution = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][index] * solution[index] for index in range(column + 1, size))
        solution[column] = (rows[column][size] - known) / rows[column][column]
    return solution


def fit(points):
    """Return a1, a2 and b so that (S + a1 L78 + a2 L79 + b) / 2926 fits x by least squares."""
    # Form the normal equations of 2926 x - S against L78, L79 and 1
    matrix = [[0.0] * 3 for _ in range(3)]
    vector = [0.0] * 3
    for x, coi, last78, last79 in points:
        regressors = (last78, last79, 1.0)
        target = TRIANGLE * x - coi
        for row in range(3):
            vector[row] += regressors[row] * target
            for column in range(3):
                matrix[row][column] += regressors[row] * regressors[column]
    return tuple(solve(matrix, vector))


def fixed_point(a1, a2, b):
    """Return the logic's constants: the gain per unit of S and a1, a2, b, all in codes times 2^24."""
    gain = CODES_PER_UNIT * 2**FRACTION / TRIANGLE
    return round(gain), round(a1 * gain), round(a2 * gain), round(b * gain)


def run_bench(first_pf, last_pf, step_units):
    """Run the ideal loop and the logic in Icarus over a sweep, and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} is not installed")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "fit.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in SOURCES], check=True)
        done = subprocess.run(["vvp", "-n", str(image), f"+first={first_pf}", f"+last={last_pf}", f"+step={step_units}"],
                              capture_output=True, text=True, check=True)
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first", type=float, default=4.0, help="first input in pF")
    parser.add_argument("--last", type=float, default=8.0, help="last input in pF")
    parser.add_argument("--step", type=float, default=0.001, help="sweep step in units of Cu")
    options = parser.parse_args()

    print(f"running the ideal loop from {options.first} to {options.last} pF in steps of {options.step} Cu at Cu = 0.42 pF",
          flush=True)
    points = read_points(run_bench(options.first, options.last, options.step))
    a1, a2, b = fit(points)
    gain, last78, last79, offset = fixed_point(a1, a2, b)

    # Report the fit's own residue before rounding
    residue = [CODES_PER_UNIT * abs((coi + a1 * level78 + a2 * level79 + b) / TRIANGLE - x)
               for x, coi, level78, level79 in points]
    print(f"{len(points)} conversions, residue before rounding {max(residue):.3f} codes peak, "
          f"{math.sqrt(sum(value**2 for value in residue) / len(residue)):.3f} codes rms")
    print(f"a1 = {a1:.6f}")
    print(f"a2 = {a2:.6f}")
    print(f"b = {b:.6f}")
    print(f"Gain = {gain}")
    print(f"Last78 = {last78}")
    print(f"Last79 = {last79}")
    print(f"Offset = {offset}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"fit_estimate: {error}")
