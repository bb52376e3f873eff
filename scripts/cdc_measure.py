"""Conversion figures from ngspice logs"""

import math
import re

BITS = 14
CODES_PER_UNIT = 1024

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b")
_FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|no such vector", re.I)
_REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")

# The Icarus shim of d_cosim reports each analog step that ngspice rejects after the logic has seen it.
# The logic then runs that much ahead, which is harmless while it stays far below the 20 ns phase gaps.
LARGEST_REVERSAL = 2e-9


class MeasureError(Exception):
    pass


def read_log(text):
    """Return every 'name = number' of an ngspice log; refuse a log that reports a failure."""
    for line in text.splitlines():
        reversal = _REVERSAL.match(line.strip())
        if reversal:
            if float(reversal[1]) - float(reversal[2]) > LARGEST_REVERSAL:
                raise MeasureError(f"the logic ran ahead of the analog solution by more than {LARGEST_REVERSAL:g} s: {line.strip()}")
            continue
        if _FATAL.search(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if not values:
        raise MeasureError("the log holds no measured value")
    return values


def require(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"missing from the log: {', '.join(missing)}")
    return [values[name] for name in names]


def code_of(values, threshold):
    """Read DOUT from the bit voltages; a bit near the threshold is an unknown output."""
    bits = require(values, *(f"bit{index}" for index in range(BITS)))
    code = 0
    for index, volts in enumerate(bits):
        if abs(volts - threshold) < 0.25 * threshold:
            raise MeasureError(f"DOUT bit {index} sits at {volts:.3f} V, neither 0 nor 1")
        code |= (volts > threshold) << index
    return code


def band_of(values, threshold):
    """Coarse result k: the units selected for the first fine packet, read from the SEL voltages."""
    levels = require(values, *(f"sel{index}" for index in range(16)))
    for index, volts in enumerate(levels):
        if abs(volts - threshold) < 0.25 * threshold:
            raise MeasureError(f"SEL{index} sits at {volts:.3f} V in the first fine packet, neither 0 nor 1")
    return sum(volts > threshold for volts in levels)


def capacitance(code, unit, baseline):
    """Capacitance that a code stands for, from the bank's own unit and baseline."""
    return baseline + code * unit / CODES_PER_UNIT


def nonlinearity(points):
    """Distance of the middle reading from the line through the outer two, in the readings' unit.

    points: three (true value, reading) pairs in any order.
    """
    if len(points) != 3:
        raise MeasureError("the nonlinearity needs exactly three points")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if not x0 < x1 < x2:
        raise MeasureError("the three points need distinct true values")
    line = y0 + (y2 - y0) * (x1 - x0) / (x2 - x0)
    return abs(y1 - line)


def power(current_supply, supply_volts, current_reference, reference_volts):
    """Power drawn from two sources whose currents ngspice reports as negative when they deliver."""
    return -(current_supply * supply_volts + current_reference * reference_volts)


def cpu_minutes(before, after):
    """CPU minutes that child processes used between two resource.getrusage(RUSAGE_CHILDREN) readings."""
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if seconds < 0:
        raise MeasureError("the child CPU time went backwards")
    return seconds / 60


def swing(high, low):
    """Largest excursion either side of the restart level."""
    return max(high, -low)


def read_columns(text, count):
    """Read an ngspice wrdata file of `count` vectors: a time column and a value column for each."""
    times, values = [], [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} of the data is not numeric: {line.strip()}") from None
        if len(numbers) != 2 * count:
            raise MeasureError(f"line {number} has {len(numbers)} columns, not {2 * count}")
        times.append(numbers[0])
        for index in range(count):
            values[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise MeasureError("the data holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time column does not rise")
    return times, values


def cycle_means(times, values, period):
    """Mean of a waveform over each whole period from time zero, by the trapezoid rule."""
    means = []
    start = 0.0
    index = 0
    while start + period <= times[-1] * (1 + 1e-12):
        stop = start + period
        area = 0.0
        while index + 1 < len(times) and times[index + 1] <= start:
            index += 1
        position = index
        while position + 1 < len(times) and times[position] < stop:
            left, right = max(times[position], start), min(times[position + 1], stop)
            if right > left:
                span = times[position + 1] - times[position]
                level_left = values[position] + (values[position + 1] - values[position]) * (left - times[position]) / span
                level_right = values[position] + (values[position + 1] - values[position]) * (right - times[position]) / span
                area += 0.5 * (level_left + level_right) * (right - left)
            position += 1
        means.append((start, area / period))
        start = stop
    if not means:
        raise MeasureError(f"the data spans less than one period of {period:g} s")
    return means
