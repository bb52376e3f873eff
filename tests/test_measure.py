"""Tests of the conversion figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cdc_measure as measure  # noqa: E402

LOG = """
Circuit: conversion at 6.00 pF
i_vdda              =  -5.702200e-07 from=  2.500000e-04 to=  4.250000e-03
v1_high             =  2.500000e-01 at=  1.000000e-03
cu_f = 4.2050000000e-13
"""


def bit_values(code, high=1.8):
    return {f"bit{index}": high * ((code >> index) & 1) for index in range(measure.BITS)}


def test_read_log_takes_every_value():
    values = measure.read_log(LOG)
    assert values["i_vdda"] == pytest.approx(-5.7022e-7)
    assert values["v1_high"] == pytest.approx(0.25)
    assert values["cu_f"] == pytest.approx(4.205e-13)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xcore.v3)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    " meas tran v1_high max par('v(a)') failed!",
])
def test_read_log_refuses_failures(line):
    with pytest.raises(measure.MeasureError):
        measure.read_log(LOG + line + "\n")


def test_read_log_accepts_a_small_shim_reversal():
    line = "Error: time reversal (0.001950012351->0.001950011358) in Icarus Shim VPI!"
    assert measure.read_log(LOG + line + "\n")["cu_f"] == pytest.approx(4.205e-13)


def test_read_log_refuses_a_large_shim_reversal():
    line = "Error: time reversal (0.001950012351->0.001950002351) in Icarus Shim VPI!"
    with pytest.raises(measure.MeasureError, match="ran ahead"):
        measure.read_log(LOG + line + "\n")


def test_read_log_refuses_an_empty_log():
    with pytest.raises(measure.MeasureError):
        measure.read_log("Circuit: nothing\nNote: no values\n")


def test_require_names_what_is_missing():
    with pytest.raises(measure.MeasureError, match="coff_f"):
        measure.require({"cu_f": 1.0}, "cu_f", "coff_f")


def test_code_reads_bit_order():
    # An asymmetric pattern: a swapped bit order reads another code
    assert measure.code_of(bit_values(0b10110011100001), 0.9) == 0b10110011100001
    assert measure.code_of(bit_values(1), 0.9) == 1
    assert measure.code_of(bit_values(1 << 13), 0.9) == 8192


def test_code_refuses_an_unknown_bit():
    values = bit_values(7576)
    values["bit5"] = 0.9
    with pytest.raises(measure.MeasureError, match="bit 5"):
        measure.code_of(values, 0.9)


def test_code_refuses_a_missing_bit():
    values = bit_values(7576)
    del values["bit13"]
    with pytest.raises(measure.MeasureError):
        measure.code_of(values, 0.9)


def test_capacitance_of_a_code():
    assert measure.capacitance(1024, 0.42e-12, 2.94e-12) == pytest.approx(3.36e-12)
    assert measure.capacitance(0, 0.42e-12, 2.94e-12) == pytest.approx(2.94e-12)
    assert measure.capacitance(3072, 0.4e-12, 3e-12) == pytest.approx(4.2e-12)


def test_nonlinearity_of_a_straight_line_is_zero():
    assert measure.nonlinearity([(4.5, 10.0), (6.0, 13.0), (7.5, 16.0)]) == pytest.approx(0.0)


@pytest.mark.parametrize("offset", [1.0, -1.0, 0.5])
def test_nonlinearity_reads_the_middle_offset(offset):
    assert measure.nonlinearity([(4.5, 10.0), (6.0, 13.0 + offset), (7.5, 16.0)]) == pytest.approx(abs(offset))


def test_nonlinearity_takes_points_in_any_order():
    points = [(7.5, 16.0), (4.5, 10.0), (6.0, 13.25)]
    assert measure.nonlinearity(points) == pytest.approx(0.25)
    assert measure.nonlinearity(points[::-1]) == pytest.approx(0.25)


def test_nonlinearity_uses_the_true_positions():
    # Middle point a third of the way along, not half
    assert measure.nonlinearity([(0.0, 0.0), (1.0, 1.0), (3.0, 6.0)]) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [[(4.5, 1.0), (7.5, 2.0)], [(4.5, 1.0), (4.5, 1.5), (7.5, 2.0)]])
def test_nonlinearity_refuses_bad_points(points):
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity(points)


def test_power_counts_both_sources_with_sign():
    assert measure.power(-1e-6, 1.8, -0.5e-6, 1.8) == pytest.approx(2.7e-6)
    assert measure.power(-1e-6, 1.62, 0.0, 1.8) == pytest.approx(1.62e-6)
    assert measure.power(1e-6, 1.8, 0.0, 1.8) < 0


def test_swing_takes_the_larger_side_in_both_orders():
    assert measure.swing(0.3, -0.1) == pytest.approx(0.3)
    assert measure.swing(0.1, -0.3) == pytest.approx(0.3)


def sel_values(units, high=1.8):
    return {f"sel{index}": high * (index in units) for index in range(16)}


def test_band_counts_the_selected_units():
    assert measure.band_of(sel_values({3, 4, 5, 6, 7, 8, 9}), 0.9) == 7
    assert measure.band_of(sel_values(set(range(16))), 0.9) == 16
    assert measure.band_of(sel_values(set()), 0.9) == 0


def test_band_counts_a_wrapped_run():
    assert measure.band_of(sel_values({14, 15, 0, 1}), 0.9) == 4


def test_band_refuses_a_level_between_rails():
    values = sel_values({1, 2})
    values["sel9"] = 0.85
    with pytest.raises(measure.MeasureError, match="SEL9"):
        measure.band_of(values, 0.9)


def test_band_refuses_a_missing_line():
    values = sel_values({1, 2})
    del values["sel15"]
    with pytest.raises(measure.MeasureError, match="sel15"):
        measure.band_of(values, 0.9)


class Usage:
    def __init__(self, user, system):
        self.ru_utime, self.ru_stime = user, system


def test_cpu_minutes_adds_user_and_system_time():
    assert measure.cpu_minutes(Usage(10.0, 2.0), Usage(130.0, 8.0)) == pytest.approx(2.1)


def test_cpu_minutes_refuses_a_reading_that_went_backwards():
    with pytest.raises(measure.MeasureError):
        measure.cpu_minutes(Usage(130.0, 8.0), Usage(10.0, 2.0))


def square_wave(periods, high_share, period=50e-6, high=2.0):
    """Time points of a current that is `high` for the first share of each period and 0 after."""
    times, levels = [], []
    for index in range(periods):
        start = index * period
        for offset, level in [(0.0, high), (high_share * period - 1e-12, high), (high_share * period, 0.0),
                              (period - 1e-12, 0.0)]:
            times.append(start + offset)
            levels.append(level)
    times.append(periods * period)
    levels.append(high)
    return times, levels


def test_cycle_means_of_a_square_wave():
    times, levels = square_wave(3, 0.3)
    means = measure.cycle_means(times, levels, 50e-6)
    assert [start for start, _ in means] == pytest.approx([0.0, 50e-6, 100e-6])
    assert [mean for _, mean in means] == pytest.approx([0.6, 0.6, 0.6], abs=1e-6)


def test_cycle_means_needs_a_whole_period():
    with pytest.raises(measure.MeasureError):
        measure.cycle_means([0.0, 10e-6, 20e-6], [1.0, 1.0, 1.0], 50e-6)


def test_read_columns_takes_time_and_values():
    times, (first, second) = measure.read_columns(" 0 1 0 -2\n 1e-6 3 1e-6 -4\n", 2)
    assert times == [0.0, 1e-6]
    assert first == [1.0, 3.0]
    assert second == [-2.0, -4.0]


@pytest.mark.parametrize("text", [
    "",
    " 0 1 0 -2\n",
    " 0 1 0 -2\n 1e-6 3 1e-6\n",
    " 0 1 0 -2\n 1e-6 nan? 1e-6 -4\n",
    " 1e-6 1 1e-6 -2\n 0 3 0 -4\n",
])
def test_read_columns_refuses_garbled_data(text):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(text, 2)
