"""Tests of the converter clock's PWL source"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import clock  # noqa: E402


def test_committed_file_matches_its_generator():
    assert clock.OUTPUT.read_text() == clock.text()


def test_edges_sit_where_the_pulse_source_had_them():
    points = clock.corners()
    assert points[:5] == [(0.0, 0), (25e-6, 0), (pytest.approx(25.02e-6), 1), (pytest.approx(50e-6), 1),
                          (pytest.approx(50.02e-6), 0)]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]
    assert rises[1] - rises[0] == pytest.approx(50e-6)
    assert rises[0] == pytest.approx(25.02e-6)


def test_levels_alternate_and_time_only_grows():
    points = clock.corners()
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(set(round(time * 1e9) for time in times)) == len(times)
    levels = [level for _, level in points[1:]]
    assert levels[0::4] == [0] * len(levels[0::4])
    assert levels[1::4] == [1] * len(levels[1::4])


def test_clock_outlasts_the_longest_bench():
    assert clock.corners()[-1][0] > 9.2e-3


def test_listed_values_keep_the_edge_time():
    assert "25.00u 0 25.02u {dvdd}" in clock.text()
