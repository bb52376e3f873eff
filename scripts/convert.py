#!/usr/bin/env python3
"""Conversions at 4.5, 6.0 and 7.5 pF"""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdc_measure as measure  # noqa: E402
import cdc_power as power  # noqa: E402
import cdc_run  # noqa: E402

# The line runs through the outer two
SENSORS = {"4p5": 4.5e-12, "6p0": 6.0e-12, "7p5": 7.5e-12}

# The conversion whose current is split by block
SPLIT = "6p0"


def leads(arguments=None):
    """Deck parameters for the lead capacitances given in pF on the command line."""
    parser = argparse.ArgumentParser(description="Conversions at 4.5, 6.0 and 7.5 pF")
    parser.add_argument("--exc-lead-pf", type=float, default=float(cdc_run.LEADS["cexc"]) * 1e12,
                        help="EXC lead's capacitance to ground")
    parser.add_argument("--sns-lead-pf", type=float, default=float(cdc_run.LEADS["csns"]) * 1e12,
                        help="SNS lead's capacitance to ground")
    options = parser.parse_args(arguments)
    for value in (options.exc_lead_pf, options.sns_lead_pf):
        if not 0 <= value <= 1000:
            parser.error(f"lead capacitance {value} pF is out of range")
    return {"cexc": repr(options.exc_lead_pf * 1e-12), "csns": repr(options.sns_lead_pf * 1e-12)}


def main(arguments=None):
    parameters = leads(arguments)
    vdd, vref, dvdd, base = cdc_run.corner()
    print(f"exc_lead_pf = {float(parameters['cexc']) * 1e12:.4g}")
    print(f"sns_lead_pf = {float(parameters['csns']) * 1e12:.4g}")

    # Run the conversions one after another, so a run never holds more than one ngspice process
    logs, minutes = {}, {}
    for name, cx in SENSORS.items():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs[name] = cdc_run.simulate(base / f"cx{name}", "conversion.spice", {"cx": repr(cx), **parameters},
                                      supply=name == SPLIT)
        minutes[name] = measure.cpu_minutes(before, resource.getrusage(resource.RUSAGE_CHILDREN))

    points, powers, swings1, swings2 = [], [], [], []
    for name, values in logs.items():
        code = measure.code_of(values, dvdd / 2)
        unit, baseline = measure.require(values, "cu_f", "coff_f")
        reading = measure.capacitance(code, unit, baseline)
        points.append((SENSORS[name], reading))
        print(f"code_{name} = {code}")
        print(f"band_{name} = {measure.band_of(values, dvdd / 2)}")
        print(f"error_{name}_ff = {(reading - SENSORS[name]) * 1e15:.4f}")
        print(f"cpu_min_{name} = {minutes[name]:.2f}")

        supply, reference = measure.require(values, "i_vdda", "i_vref")
        powers.append(measure.power(supply, vdd, reference, vref))
        swings1.append(measure.swing(*measure.require(values, "v1_high", "v1_low")))
        swings2.append(measure.swing(*measure.require(values, "v2_high", "v2_low")))
        if name == "6p0":
            print(f"cu_ff = {unit * 1e15:.4f}")
            print(f"coff_ff = {baseline * 1e15:.4f}")
        if name == SPLIT:
            _, sources = power.split(cdc_run.levels())
            print(f"vdda_{name}_na = {-supply * 1e9:.3f}")
            print(f"vref_{name}_na = {-reference * 1e9:.3f}")
            for key, current in power.by_block(sources, values, supply, reference).items():
                print(f"{key}_{name}_na = {current * 1e9:.3f}")

    print(f"nonlinearity_ff = {measure.nonlinearity(points) * 1e15:.4f}")
    print(f"power_uw = {max(powers) * 1e6:.4f}")
    print(f"v1_swing_v = {max(swings1):.4f}")
    print(f"v2_swing_v = {max(swings2):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
