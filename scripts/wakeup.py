#!/usr/bin/env python3
"""Wake-up error against a conversion from a settled operating point"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdc_measure as measure  # noqa: E402
import cdc_run  # noqa: E402


def main():
    vdd, vref, dvdd, base = cdc_run.corner()
    values = cdc_run.simulate(base / "wakeup", "wakeup.spice", {})

    # Both conversions must have finished, or the codes are not this run's
    reference_ready, wake_ready = measure.require(values, "t_ready_reference", "t_ready_wake")
    if not 4.2e-3 < reference_ready < 4.6e-3 or not 8.9e-3 < wake_ready < 9.2e-3:
        raise measure.MeasureError(f"DRDY at {reference_ready:g} s and {wake_ready:g} s, not after each conversion")

    reference = measure.code_of({f"bit{index}": values[f"ref{index}"] for index in range(measure.BITS) if f"ref{index}" in values}, dvdd / 2)
    wake = measure.code_of({f"bit{index}": values[f"wake{index}"] for index in range(measure.BITS) if f"wake{index}" in values}, dvdd / 2)
    (unit,) = measure.require(values, "cu_f")
    print(f"code_reference = {reference}")
    print(f"code_wake = {wake}")
    print(f"wake_error_ff = {abs(wake - reference) * unit / measure.CODES_PER_UNIT * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
