"""Tests of the model bench's measurements"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cdc_measure as measure  # noqa: E402
import model  # noqa: E402

UNIT = 0.44e-12


def spectrum_values(prefix, white, flicker, frequencies=(10, 31.6, 100, 316, 1e3, 3.16e3, 1e4)):
    values = {}
    for index, f in enumerate(frequencies):
        values[f"{prefix}_noise_hz_{index}"] = f
        values[f"{prefix}_noise_v_{index}"] = math.sqrt(white + flicker / f)
    return values


def threshold_values(low=-150.0, middle=-30.0, high=120.0):
    return {"threshold_low_mv": low, "offset_mid_mv": middle, "threshold_high_mv": high}


def capacitance_values(units, baseline=3.08e-12, parasitic=2.1e-12, vg2_parasitic=0.1e-12):
    values = {f"unit{index}_f": unit for index, unit in enumerate(units)}
    values.update(baseline_f=baseline, cint1_f=8e-12, cs2_f=2e-12, cint2_f=6e-12,
                  sns_node_f=model.DECK_SENSOR + 8e-12 + sum(units) + baseline + parasitic,
                  vg2_node_f=2e-12 + 6e-12 + vg2_parasitic)
    return values


# Noise spectrum

@pytest.mark.parametrize("white, flicker", [(3e-14, 3e-11), (1e-13, 2e-12)])
def test_fit_noise_recovers_white_and_flicker(white, flicker):
    fitted = model.fit_noise(model.spectrum(spectrum_values("ota1", white, flicker), "ota1"))
    assert fitted == pytest.approx((white, flicker), rel=1e-6)


def test_fit_noise_leaves_out_points_above_the_floor():
    points = model.spectrum(spectrum_values("ota2", 1e-13, 1e-11, (10, 100, 1e3, 1e4, 1e5)), "ota2")
    points[-1] = (1e5, 1e-3)
    assert model.fit_noise(points) == pytest.approx((1e-13, 1e-11), rel=1e-6)


def test_spectrum_takes_points_in_order():
    points = model.spectrum(spectrum_values("ota1", 1e-14, 1e-12), "ota1")
    assert [f for f, _ in points] == [10, 31.6, 100, 316, 1e3, 3.16e3, 1e4]


def test_spectrum_refuses_a_missing_density():
    values = spectrum_values("ota1", 1e-14, 1e-12)
    del values["ota1_noise_v_2"]
    with pytest.raises(measure.MeasureError, match="ota1_noise_v_2"):
        model.spectrum(values, "ota1")


def test_spectrum_refuses_too_few_points():
    with pytest.raises(measure.MeasureError):
        model.spectrum(spectrum_values("ota1", 1e-14, 1e-12, (10, 100)), "ota1")


def test_fit_noise_refuses_a_rising_spectrum():
    points = [(f, math.sqrt(1e-14 * f)) for f in (10, 100, 1e3, 1e4)]
    with pytest.raises(measure.MeasureError):
        model.fit_noise(points)


def test_fit_noise_refuses_a_garbled_point():
    points = model.spectrum(spectrum_values("ota1", 1e-14, 1e-12), "ota1")
    points[3] = (points[3][0], float("nan"))
    with pytest.raises(measure.MeasureError):
        model.fit_noise(points)


# Thresholds

def test_thresholds_come_in_volts_from_the_search():
    found = model.thresholds(threshold_values())
    assert found == pytest.approx({"compl": -0.150, "compm": -0.030, "comph": 0.120})


def test_thresholds_refuse_crossed_comparators():
    with pytest.raises(measure.MeasureError, match="order"):
        model.thresholds(threshold_values(low=50.0, middle=-30.0, high=120.0))


def test_thresholds_refuse_a_missing_reading():
    values = threshold_values()
    del values["offset_mid_mv"]
    with pytest.raises(measure.MeasureError, match="offset_mid_mv"):
        model.thresholds(values)


# Capacitances

def test_capacitances_take_the_parasitics_from_the_nodes():
    units = [UNIT * (1 + 0.001 * index) for index in range(16)]
    found = model.capacitances(capacitance_values(units))
    assert found["units"] == pytest.approx(units)
    assert found["sns_parasitic"] == pytest.approx(2.1e-12)
    assert found["int2_parasitic"] == pytest.approx(0.1e-12)
    assert found["cint1"] == pytest.approx(8e-12)


def test_capacitances_refuse_a_node_smaller_than_its_parts():
    with pytest.raises(measure.MeasureError, match="sns_parasitic"):
        model.capacitances(capacitance_values([UNIT] * 16, parasitic=-0.5e-12))


def test_capacitances_refuse_a_missing_unit():
    values = capacitance_values([UNIT] * 16)
    del values["unit15_f"]
    with pytest.raises(measure.MeasureError, match="unit15_f"):
        model.capacitances(values)


# Packet charge

def packet_values(caps, sensor, injection, offset, units, ground=None, vref=1.8, cint1=8e-12):
    plates = caps["units"] + [caps["baseline"]]
    node = sensor + sum(plates) + caps["sns_parasitic"]
    charge = vref * (sensor - caps["baseline"] - sum(caps["units"][:units])) + node * offset + injection
    values = {f"bank_b{index}": unit for index, unit in enumerate(caps["units"])}
    values.update(bank_boff=caps["baseline"], v1_start_v=0.02, vg_end_v=offset if ground is None else ground,
                  packet_cint1_f=cint1, v1_end_v=0.02 + model.PACKET_COUNT * charge / cint1)
    return values


def packet_residues(caps, injection, offset, order=model.PACKET_UNITS, ground=None):
    residues = []
    for units in order:
        sensor = model.packet_sensor(caps, units) + 0.05e-12
        values = packet_values(caps, sensor, injection, offset, units, ground)
        residues.append(model.packet_residue(values, caps, 1.8, sensor, units))
    return residues


@pytest.mark.parametrize("injection, offset", [(0.5e-15, -0.6e-3), (-2e-15, 0.8e-3)])
def test_fit_packets_separates_the_switches_from_the_offset(injection, offset):
    caps = model.capacitances(capacitance_values([UNIT * (1 + 0.002 * index) for index in range(16)]))
    found = model.fit_packets(packet_residues(caps, injection, offset))
    assert found == pytest.approx((injection, offset), rel=1e-6, abs=1e-21)


def test_fit_packets_gives_the_same_line_in_either_order():
    caps = model.capacitances(capacitance_values([UNIT * (1 + 0.002 * index) for index in range(16)]))
    forward = model.fit_packets(packet_residues(caps, 0.5e-15, -0.6e-3))
    backward = model.fit_packets(packet_residues(caps, 0.5e-15, -0.6e-3, tuple(reversed(model.PACKET_UNITS))))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_fit_packets_takes_the_offset_from_the_slope_not_the_virtual_ground():
    caps = model.capacitances(capacitance_values([UNIT] * 16))
    found = model.fit_packets(packet_residues(caps, 0.5e-15, -0.6e-3, ground=0.3e-3))
    assert found == pytest.approx((0.5e-15, -0.6e-3), rel=1e-6)


def test_fit_packets_refuses_runs_on_one_node():
    caps = model.capacitances(capacitance_values([UNIT] * 16))
    residues = packet_residues(caps, 0.5e-15, -0.6e-3, order=(3, 3))
    with pytest.raises(measure.MeasureError, match="same sense node"):
        model.fit_packets(residues)
    with pytest.raises(measure.MeasureError, match="needs two"):
        model.fit_packets(residues[:1])


def test_packet_residue_counts_only_the_selected_units():
    caps = model.capacitances(capacitance_values([UNIT * (1 + 0.002 * index) for index in range(16)]))
    sensor = model.packet_sensor(caps, 11)
    values = packet_values(caps, sensor, 0.5e-15, 0.0, 11)
    residue, _, _ = model.packet_residue(values, caps, 1.8, sensor, 3)
    assert residue == pytest.approx(0.5e-15 - 1.8 * sum(caps["units"][3:11]), rel=1e-6)


@pytest.mark.parametrize("units, spread", [(3, 0.03), (11, 0.55)])
def test_packet_sensor_matches_the_baseline_and_the_first_units(units, spread):
    caps = model.capacitances(capacitance_values([UNIT * (1 + 0.01 * index) for index in range(16)]))
    assert model.packet_sensor(caps, units) == pytest.approx(3.08e-12 + UNIT * (units + spread))


def test_packet_runs_stay_away_from_the_agreement_point():
    caps = model.capacitances(capacitance_values([UNIT] * 16))
    sensors = [model.packet_sensor(caps, units) for units in model.PACKET_UNITS]
    assert min(sensors) < 4.6e-12 and max(sensors) > 7.4e-12
    assert abs(model.DECK_SENSOR - model.AGREEMENT_INPUT) >= 1.5e-12


def test_packet_deck_spans_the_packet_count():
    text = (Path(model.ROOT) / "benches/model_packet.sp").read_text()
    times = dict(re.findall(r"(?m)^meas tran (v1_start_v|v1_end_v) find \S+ at=(\d+)u$", text))
    grounds = re.findall(r"(?m)^meas tran vg\d_end_v find v\(vg1\) at=\d+u$", text)
    assert (int(times["v1_end_v"]) - int(times["v1_start_v"])) / 50 == model.PACKET_COUNT
    assert len(grounds) == model.PACKET_COUNT
    stop = float(re.search(r"(?m)^\.tran \S+ (\d+)u", text)[1])
    assert stop > int(times["v1_end_v"])


def test_packet_residue_refuses_a_missing_plate():
    caps = model.capacitances(capacitance_values([UNIT] * 16))
    values = packet_values(caps, model.packet_sensor(caps, 3), 0.5e-15, -0.6e-3, 3)
    del values["bank_boff"]
    with pytest.raises(measure.MeasureError, match="bank_boff"):
        model.packet_residue(values, caps, 1.8, model.packet_sensor(caps, 3), 3)


# Model parameters

def test_plusargs_take_each_block_figure():
    caps = model.capacitances(capacitance_values([UNIT * (1 + 0.001 * index) for index in range(16)]))
    ota = {"vmid_v": 0.694}
    for stage, gain_db, offset in (("ota1", 94.0, 0.25e-3), ("ota2", 40.0, -0.4e-3)):
        ota.update(spectrum_values(stage, 3e-14, 3e-11))
        ota.update({f"{stage}_gain_db": gain_db, f"{stage}_ugf_hz": 2e5, f"{stage}_offset_v": offset})
    quantizer = {"compl": -0.15, "compm": -0.03, "comph": 0.12}
    arguments = model.plusargs(ota, caps, quantizer, (0.9e-15, -0.6e-3), 1.62, 1.8, 0.0)
    assert arguments["ota1_gain"] == pytest.approx(50119, rel=1e-4)
    assert arguments["ota2_gain"] == pytest.approx(100)
    assert arguments["ota1_offset"] == -0.6e-3 and arguments["ota2_offset"] == -0.4e-3
    assert arguments["sns_charge"] == 0.9e-15
    assert arguments["unit3"] == pytest.approx(UNIT * 1.003) and arguments["baseline"] == 3.08e-12
    assert arguments["compm_threshold"] == -0.03 and arguments["vdda"] == 1.62 and arguments["vref"] == 1.8
    assert arguments["ota1_white"] == pytest.approx(3e-14) and arguments["ota1_flicker"] == pytest.approx(3e-11)


# Sweep and codes

def test_sweep_steps_at_most_a_hundredth_of_a_unit():
    inputs = model.sweep_inputs(UNIT)
    assert inputs[0] == 4e-12 and inputs[-1] == pytest.approx(8e-12, rel=1e-12)
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    assert max(steps) <= 0.01 * UNIT
    assert len(inputs) == 911


def test_read_codes_takes_every_conversion():
    text = "3 inputs\ncode 0 4.0e-12 2400\ncode 1 5.0e-12 4730\ncode 2 6.0e-12 7060\n3 conversions\n"
    assert model.read_codes(text, 3) == [2400, 4730, 7060]


def test_read_codes_refuses_a_short_run():
    with pytest.raises(measure.MeasureError):
        model.read_codes("code 0 4.0e-12 2400\n1 conversions\n", 3)


def test_read_codes_refuses_a_garbled_line():
    text = "code 0 4.0e-12 2400\ncode 1 5.0e-12 x\n2 conversions\n"
    with pytest.raises(measure.MeasureError):
        model.read_codes(text, 2)


# INL

def line_codes(inputs, bumps):
    return [round(100 + 2000 * (value - inputs[0]) / 1e-12) + bumps.get(index, 0)
            for index, value in enumerate(inputs)]


def test_inl_is_the_bump_in_farads():
    inputs = [4e-12 + 1e-14 * index for index in range(401)]
    codes = line_codes(inputs, {150: 5})
    assert model.inl(inputs, codes, UNIT) == pytest.approx(5 * UNIT / 1024)


@pytest.mark.parametrize("bumps", [{100: 3, 300: -7}, {100: -7, 300: 3}])
def test_inl_takes_the_worst_of_either_sign_in_either_order(bumps):
    inputs = [4e-12 + 1e-14 * index for index in range(401)]
    assert model.inl(inputs, line_codes(inputs, bumps), UNIT) == pytest.approx(7 * UNIT / 1024)


def test_inl_refuses_falling_inputs():
    inputs = [8e-12 - 1e-14 * index for index in range(401)]
    with pytest.raises(measure.MeasureError):
        model.inl(inputs, line_codes(inputs, {}), UNIT)


def test_inl_refuses_codes_that_do_not_match_the_inputs():
    inputs = [4e-12 + 1e-14 * index for index in range(10)]
    with pytest.raises(measure.MeasureError):
        model.inl(inputs, line_codes(inputs, {})[:-1], UNIT)


def test_sweep_table_gives_error_and_signed_distance():
    inputs = [4e-12 + 1e-14 * index for index in range(401)]
    codes = line_codes(inputs, {150: -5})
    rows = model.sweep_table(inputs, codes, UNIT, 7 * UNIT)
    assert [row[1] for row in rows] == codes
    assert rows[150][3] == pytest.approx(-5 * UNIT / 1024)
    assert rows[10][3] == pytest.approx(0, abs=1e-20)
    assert rows[10][2] == pytest.approx(7 * UNIT + codes[10] * UNIT / 1024 - inputs[10])


def test_sweep_table_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        model.sweep_table([4e-12, 8e-12], [1000, 11000], UNIT, 7 * UNIT)


# Noise and agreement

def test_rms_of_codes_in_farads():
    codes = [7000, 7002] * 50
    assert model.rms(codes, UNIT) == pytest.approx(math.sqrt(100 / 99) * UNIT / 1024)


def test_rms_refuses_too_few_conversions():
    with pytest.raises(measure.MeasureError):
        model.rms([7000, 7001, 7002], UNIT)


@pytest.mark.parametrize("first, second", [(6.0e-12, 6.002e-12), (6.002e-12, 6.0e-12)])
def test_agreement_is_the_distance_either_way(first, second):
    assert model.agreement(first, second) == pytest.approx(2e-15)
