#!/usr/bin/env python3
"""Behavioural model bench: block runs, then the model in Icarus"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdc_bank as bank  # noqa: E402
import cdc_measure as measure  # noqa: E402
import cdc_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/model_sweep.sv", "model/cdc_model.sv", "rtl/cdc_ctrl.sv"]
UNITS = 16
CODES_PER_UNIT = measure.CODES_PER_UNIT

# The sensor that the capacitance deck puts on the sense node, at the sweep's low end, so that no block
# run feeds the model at the 6.0 pF point where it is compared with the transistors
DECK_SENSOR = 4e-12

# The packet deck selects the first units against a sensor that matches them and the baseline, once
# near each end of the sweep (about 4.4 and 7.9 pF), and the model takes the mean of the two
PACKET_UNITS = (3, 11)
PACKET_COUNT = 5
PACKET_MARKER = "* bank plates from the netlist"

NOISE_INPUT = 6e-12
NOISE_CONVERSIONS = 300
NOISE_SEED = 1
SWEEP_LOW, SWEEP_HIGH = 4e-12, 8e-12
AGREEMENT_INPUT = 6e-12

# Spectrum points above this sit past the white floor, where the second stage shows
NOISE_FIT_TOP = 10e3

_CODE = re.compile(r"^code (\d+) (\S+) (\d+)$")
_COUNT = re.compile(r"^(\d+) conversions$", re.M)


def spectrum(values, prefix):
    """Return the (Hz, V/rtHz) points that a deck printed as PREFIX_noise_hz_K and PREFIX_noise_v_K."""
    points = []
    while f"{prefix}_noise_hz_{len(points)}" in values:
        index = len(points)
        points.append(tuple(measure.require(values, f"{prefix}_noise_hz_{index}", f"{prefix}_noise_v_{index}")))
    if len(points) < 3:
        raise measure.MeasureError(f"{prefix}: {len(points)} noise points, at least 3 needed")
    return points


def fit_noise(points, top=NOISE_FIT_TOP):
    """Fit white plus 1/f, S(f) = white + flicker / f, to a spectrum in V/rtHz.

    Returns (white in V^2/Hz, flicker in V^2). The fit weighs every point by its own density,
    so the low points do not swamp the floor.
    """
    used = [(f, v * v) for f, v in points if f <= top]
    if len(used) < 3:
        raise measure.MeasureError(f"{len(used)} noise points up to {top:g} Hz, at least 3 needed")
    if any(not (f > 0 and math.isfinite(s) and s > 0) for f, s in used):
        raise measure.MeasureError("a noise point is not a positive density")

    # Solve the 2 x 2 normal equations of rows [1/S, 1/(f S)] . [white, flicker] = 1
    a11 = a12 = a22 = b1 = b2 = 0.0
    for f, s in used:
        r1, r2 = 1 / s, 1 / (f * s)
        a11 += r1 * r1
        a12 += r1 * r2
        a22 += r2 * r2
        b1 += r1
        b2 += r2
    det = a11 * a22 - a12 * a12
    white = (b1 * a22 - b2 * a12) / det
    flicker = (a11 * b2 - a12 * b1) / det
    if white <= 0 or flicker < 0:
        raise measure.MeasureError(f"the spectrum is not white plus 1/f (white {white:.3g}, flicker {flicker:.3g})")

    worst = max(abs(white + flicker / f - s) / s for f, s in used)
    if worst > 0.3:
        raise measure.MeasureError(f"white plus 1/f misses a noise point by {worst:.0%}")
    return white, flicker


def thresholds(values):
    """Each comparator's threshold on y in volts, from the quantizer bench's search."""
    low, middle, high = measure.require(values, "threshold_low_mv", "offset_mid_mv", "threshold_high_mv")
    found = {"compl": low * 1e-3, "compm": middle * 1e-3, "comph": high * 1e-3}
    if not found["compl"] < found["compm"] < found["comph"]:
        raise measure.MeasureError("the three thresholds are out of order")
    return found


def capacitances(values, sensor=DECK_SENSOR):
    """Units, baseline, integrator capacitors and the parasitics of both integrator inputs, in farads."""
    units = measure.require(values, *(f"unit{index}_f" for index in range(UNITS)))
    baseline, node, node2, cint1, cs2, cint2 = measure.require(
        values, "baseline_f", "sns_node_f", "vg2_node_f", "cint1_f", "cs2_f", "cint2_f")
    found = {"units": units, "baseline": baseline, "cint1": cint1, "cs2": cs2, "cint2": cint2,
             "sns_parasitic": node - sensor - cint1 - sum(units) - baseline,
             "int2_parasitic": node2 - cs2 - cint2}
    for name in ("sns_parasitic", "int2_parasitic"):
        if found[name] <= 0:
            raise measure.MeasureError(f"{name} comes out at {found[name]:.3g} F; the node holds less than its parts")
    return found


def packet_sensor(caps, units):
    """Sensor that cancels the baseline and the first units, so the packets leave only their errors."""
    return caps["baseline"] + sum(caps["units"][:units])


def packet_residue(values, caps, vref, sensor, units, count=PACKET_COUNT):
    """Charge that each packet leaves on the first integrator beyond its plates' own charge.

    The deck's own bank gives the plates' charge. Returns (charge in coulombs, the sense node's
    capacitance in farads, the virtual ground at the end of phase 2 in volts).
    """
    start, end, ground, cint1 = measure.require(values, "v1_start_v", "v1_end_v", "vg_end_v", "packet_cint1_f")
    plates = measure.require(values, *(f"bank_b{index}" for index in range(UNITS)), "bank_boff")
    node = sensor + sum(plates) + caps["sns_parasitic"]
    moved = cint1 * (end - start) / count
    return moved - vref * (sensor - plates[-1] - sum(plates[:units])), node, ground


def fit_packets(residues):
    """Split two packet runs' residues into the switches' charge and OTA1's offset in the loop.

    The model moves Qsw + Cp vos beyond the plates each packet, so the line through the two runs'
    (node, residue) points gives vos as its slope and Qsw as its value at an empty node. Returns
    (charge in coulombs, offset in volts).
    """
    if len(residues) != 2:
        raise measure.MeasureError(f"{len(residues)} packet runs, the fit needs two")
    (low, node_low, _), (high, node_high, _) = residues
    if abs(node_high - node_low) < 1e-12:
        raise measure.MeasureError("the two packet runs hold the same sense node, so they give no slope")
    offset = (high - low) / (node_high - node_low)
    return low - node_low * offset, offset


def sweep_inputs(unit, low=SWEEP_LOW, high=SWEEP_HIGH):
    """Inputs from low to high, both included, in equal steps of at most 0.01 unit."""
    steps = math.ceil((high - low) / (0.01 * unit))
    return [low + (high - low) * index / steps for index in range(steps + 1)]


def read_codes(text, count):
    """Return the codes of a sweep, in order, from its 'code INDEX CX DOUT' lines."""
    done = _COUNT.findall(text)
    if not done or int(done[-1]) != count:
        raise measure.MeasureError(f"the sweep reported {done[-1] if done else 'no'} conversions, expected {count}")
    codes = []
    for line in text.splitlines():
        match = _CODE.match(line.strip())
        if match:
            if int(match[1]) != len(codes):
                raise measure.MeasureError(f"conversion {match[1]} out of order")
            codes.append(int(match[3]))
    if len(codes) != count:
        raise measure.MeasureError(f"{len(codes)} codes printed, expected {count}")
    return codes


def inl(inputs, codes, unit):
    """Worst distance of a code from the line through the first and last codes, in farads."""
    if len(inputs) != len(codes) or len(codes) < 3:
        raise measure.MeasureError("the INL needs at least three inputs, each with its code")
    low, high = inputs[0], inputs[-1]
    if not high > low:
        raise measure.MeasureError("the sweep's inputs do not rise")
    worst = 0.0
    for value, code in zip(inputs, codes):
        line = codes[0] + (codes[-1] - codes[0]) * (value - low) / (high - low)
        worst = max(worst, abs(code - line))
    return worst * unit / CODES_PER_UNIT


def sweep_table(inputs, codes, unit, baseline):
    """Each input's reading error and signed distance from the end-point line, in farads."""
    if len(inputs) != len(codes) or len(codes) < 3:
        raise measure.MeasureError("the table needs at least three inputs, each with its code")
    low, high = inputs[0], inputs[-1]
    rows = []
    for value, code in zip(inputs, codes):
        line = codes[0] + (codes[-1] - codes[0]) * (value - low) / (high - low)
        rows.append((value, code, measure.capacitance(code, unit, baseline) - value,
                     (code - line) * unit / CODES_PER_UNIT))
    return rows


def rms(codes, unit):
    """Standard deviation of repeated codes, in farads."""
    if len(codes) < 10:
        raise measure.MeasureError(f"{len(codes)} repeated conversions, at least 10 needed")
    mean = sum(codes) / len(codes)
    return math.sqrt(sum((code - mean) ** 2 for code in codes) / (len(codes) - 1)) * unit / CODES_PER_UNIT


def agreement(model_reading, transistor_reading):
    """Distance between two readings of the same input."""
    return abs(model_reading - transistor_reading)


def plusargs(ota, caps, quantizer, packet, vdd, vref, temp):
    """The model's run-time parameters from the block runs.

    OTA1's offset is the one that the packet runs' line found in the loop, next to the switches' charge.
    """
    arguments = {f"unit{index}": unit for index, unit in enumerate(caps["units"])}
    arguments.update(baseline=caps["baseline"], sns_parasitic=caps["sns_parasitic"], cint1=caps["cint1"],
                     cs2=caps["cs2"], cint2=caps["cint2"], int2_parasitic=caps["int2_parasitic"])
    for stage in ("ota1", "ota2"):
        gain_db, ugf, offset = measure.require(ota, f"{stage}_gain_db", f"{stage}_ugf_hz", f"{stage}_offset_v")
        white, flicker = fit_noise(spectrum(ota, stage))
        arguments.update({f"{stage}_gain": 10 ** (gain_db / 20), f"{stage}_ugf": ugf, f"{stage}_offset": offset,
                          f"{stage}_white": white, f"{stage}_flicker": flicker})
    arguments.update(sns_charge=packet[0], ota1_offset=packet[1])
    arguments.update({f"{name}_threshold": value for name, value in quantizer.items()})
    arguments.update(vmid=measure.require(ota, "vmid_v")[0], vdda=vdd, vref=vref, temp=temp)
    return arguments


def simulate_packets(folder, sensor, units):
    """Run the packet deck on its first units with its own bank's plates printed, and return its values."""
    deck = cdc_run.write_deck(folder, "model_packet.sp", {"cx": repr(sensor), "units": units})
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    terms = bank.control_lines(netlist, "xfront.xbank")
    terms += "print " + " ".join(f"bank_{net.lower()}" for net in bank.UNITS + [bank.BASELINE]) + "\n"
    text = deck.read_text()
    if PACKET_MARKER not in text:
        raise measure.MeasureError(f"the packet deck has no line '{PACKET_MARKER}'")
    deck.write_text(text.replace(PACKET_MARKER + "\n", PACKET_MARKER + "\n" + terms, 1))
    return cdc_run.run_deck(folder, "model_packet.sp", deck)


def run_model(folder, image, arguments, inputs, noise=False):
    """Convert a list of inputs in the model and return the codes."""
    (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in inputs))
    command = ["vvp", "-n", str(image), f"+inputs={folder / 'inputs.txt'}"]
    command += [f"+{name}={value!r}" for name, value in arguments.items()]
    if noise:
        command += ["+noise=1", f"+noise_seed={NOISE_SEED}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the model exited with {done.returncode}; see {folder}/sweep.log")
    return read_codes(done.stdout, len(inputs))


def main():
    vdd, vref, dvdd, base = cdc_run.corner()
    temp = float(os.environ["SIGNOFF_TEMP"])
    seeded = os.environ.get("SIGNOFF_SEED", "") != ""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the blocks one after another
    print("model: block runs", flush=True)
    ota = cdc_run.simulate(base / "ota", "model_ota.sp", {})
    caps = capacitances(cdc_run.simulate(base / "caps", "model_caps.sp", {"cx": repr(DECK_SENSOR)}))
    quantizer = thresholds(cdc_run.simulate(base / "quantizer", "quantizer.sp", {}))
    residues = []
    for units in PACKET_UNITS:
        sensor = packet_sensor(caps, units)
        residues.append(packet_residue(simulate_packets(base / f"packet{units}", sensor, units), caps, vref, sensor,
                                       units))
    injection, offset = fit_packets(residues)
    arguments = plusargs(ota, caps, quantizer, (injection, offset), vdd, vref, temp)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min_blocks = {measure.cpu_minutes(before, after):.2f}")

    unit = sum(caps["units"]) / UNITS
    baseline = caps["baseline"]
    print(f"unit_ff = {unit * 1e15:.4f}")
    print(f"baseline_ff = {baseline * 1e15:.4f}")
    print(f"sns_node_pf = {(NOISE_INPUT + sum(caps['units']) + baseline + caps['sns_parasitic']) * 1e12:.4f}")
    for stage in ("ota1", "ota2"):
        print(f"{stage}_gain_db = {20 * math.log10(arguments[f'{stage}_gain']):.2f}")
        print(f"{stage}_ugf_khz = {arguments[f'{stage}_ugf'] / 1e3:.2f}")
        print(f"{stage}_offset_mv = {ota[f'{stage}_offset_v'] * 1e3:.4f}")
        print(f"{stage}_white_nv = {math.sqrt(arguments[f'{stage}_white']) * 1e9:.2f}")
        print(f"{stage}_flicker_corner_hz = {arguments[f'{stage}_flicker'] / arguments[f'{stage}_white']:.1f}")
    for name, value in quantizer.items():
        print(f"{name}_threshold_mv = {value * 1e3:.2f}")
    for units, (residue, node, ground) in zip(PACKET_UNITS, residues):
        print(f"packet_node_{units}u_pf = {node * 1e12:.4f}")
        print(f"packet_residue_{units}u_fc = {residue * 1e15:.4f}")
        print(f"virtual_ground_{units}u_mv = {ground * 1e3:.4f}")
    print(f"ota1_offset_in_loop_mv = {offset * 1e3:.4f}")
    print(f"sns_charge_fc = {injection * 1e15:.4f}")

    # Build the model
    folder = base / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()}")

    # Sweep 4 to 8 pF without noise
    print("model: sweep", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    inputs = sweep_inputs(unit)
    codes = run_model(folder, image, arguments, inputs)
    print(f"sweep_points = {len(inputs)}")
    print(f"inl_ff = {inl(inputs, codes, unit) * 1e15:.4f}")
    with open(base / "sweep.csv", "w") as table:
        table.write("cx_pf,code,error_ff,inl_ff\n")
        for value, code, error, distance in sweep_table(inputs, codes, unit, baseline):
            table.write(f"{value * 1e12:.5f},{code},{error * 1e15:.4f},{distance * 1e15:.4f}\n")

    # Repeat 6 pF with seeded noise
    print("model: noise", flush=True)
    noisy = run_model(folder, image, arguments, [NOISE_INPUT] * NOISE_CONVERSIONS, noise=True)
    print(f"noise_ff = {rms(noisy, unit) * 1e15:.4f}")

    model_code = run_model(folder, image, arguments, [AGREEMENT_INPUT])[0]
    model_reading = measure.capacitance(model_code, unit, baseline)
    print(f"model_code_6p0 = {model_code}")
    print(f"model_error_6p0_ff = {(model_reading - AGREEMENT_INPUT) * 1e15:.4f}")
    print(f"cpu_min_model = {measure.cpu_minutes(before, resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")

    # Convert 6.0 pF on transistors in the plain runs only
    if seeded:
        print("model: seeded run, no transistor conversion")
        return
    print("model: transistor conversion", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = cdc_run.simulate(base / "cx6p0", "conversion.spice", {"cx": repr(AGREEMENT_INPUT), **cdc_run.LEADS})
    code = measure.code_of(values, dvdd / 2)
    transistor_reading = measure.capacitance(code, *measure.require(values, "cu_f", "coff_f"))
    print(f"transistor_code_6p0 = {code}")
    print(f"transistor_error_6p0_ff = {(transistor_reading - AGREEMENT_INPUT) * 1e15:.4f}")
    print(f"agree_ff = {agreement(model_reading, transistor_reading) * 1e15:.4f}")
    print(f"cpu_min_6p0 = {measure.cpu_minutes(before, resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
