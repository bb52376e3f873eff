#!/usr/bin/env python3
"""Wake-up error against a conversion from a settled operating point, and that conversion's reading"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdc_measure as measure  # noqa: E402
import cdc_run  # noqa: E402

# The deck's sensor and clock period
SENSOR = 7.69e-12
PERIOD = 50e-6


def main():
    vdd, vref, dvdd, base = cdc_run.corner()
    values = cdc_run.simulate(base / "wakeup", "wakeup.spice", {})

    # Both conversions must have finished, or the codes are not this run's
    reference_ready, wake_ready = measure.require(values, "t_ready_reference", "t_ready_wake")
    if not 4.2e-3 < reference_ready < 4.6e-3 or not 8.9e-3 < wake_ready < 9.2e-3:
        raise measure.MeasureError(f"DRDY at {reference_ready:g} s and {wake_ready:g} s, not after each conversion")

    reference = measure.code_of({f"bit{index}": values[f"ref{index}"] for index in range(measure.BITS) if f"ref{index}" in values}, dvdd / 2)
    wake = measure.code_of({f"bit{index}": values[f"wake{index}"] for index in range(measure.BITS) if f"wake{index}" in values}, dvdd / 2)
    unit, baseline = measure.require(values, "cu_f", "coff_f")
    print(f"code_reference = {reference}")
    print(f"code_wake = {wake}")
    print(f"error_7p69_ff = {(measure.capacitance(reference, unit, baseline) - SENSOR) * 1e15:.4f}")

    # Average the supply currents over each clock cycle for the datasheet
    supply_file = base / "wakeup" / "supply.txt"
    if not supply_file.is_file():
        raise measure.MeasureError(f"{supply_file} is missing")
    times, (supply, reference_current) = measure.read_columns(supply_file.read_text(), 2)
    supply_means = measure.cycle_means(times, supply, PERIOD)
    reference_means = measure.cycle_means(times, reference_current, PERIOD)
    with open(base / "supply.csv", "w") as table:
        table.write("time_us,vdda_na,vref_na\n")
        for (start, drawn), (_, drawn_reference) in zip(supply_means, reference_means):
            table.write(f"{start * 1e6:.1f},{-drawn * 1e9:.3f},{-drawn_reference * 1e9:.3f}\n")
    print(f"wakeup: {len(supply_means)} cycles of supply current in {base / 'supply.csv'}", file=sys.stderr)
    print(f"wake_error_ff = {abs(wake - reference) * unit / measure.CODES_PER_UNIT * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
