"""Tests of the estimate fit"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import fit_estimate  # noqa: E402


def synthetic_points(a1, a2, b):
    """Return fit bench output whose x follows the estimate exactly."""
    lines = []
    for index in range(60):
        coi = 20000 + 311 * index
        last78, last79 = index % 4, (index * 7 + 1) % 4
        x = (coi + a1 * last78 + a2 * last79 + b) / fit_estimate.TRIANGLE
        lines.append(f"point {x:.9f} {coi} {last78} {last79}")
    return "\n".join(lines) + "\n60 conversions\n"


@pytest.mark.parametrize("constants", [(0.4, 0.9, -1.9), (0.9, 0.4, 1.9)])
def test_fit_recovers_known_constants(constants):
    fitted = fit_estimate.fit(fit_estimate.read_points(synthetic_points(*constants)))
    assert fitted == pytest.approx(constants, abs=1e-3)


def test_fixed_point_scales_by_codes_per_unit():
    gain, last78, last79, offset = fit_estimate.fixed_point(0.5, 1.0, -2.0)
    assert gain == round(1024 * 2**24 / 2926)
    assert (last78, last79, offset) == (round(gain / 2), gain, -2 * gain)


@pytest.mark.parametrize("text", [
    "",
    "3 conversions\n",
    synthetic_points(0.4, 0.9, -1.9).replace("point 6", "point six", 1),
    synthetic_points(0.4, 0.9, -1.9) + "point 7.0 1000 4 0\n",
    synthetic_points(0.4, 0.9, -1.9) + "FAIL the sweep stopped after 60 conversions\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(fit_estimate.FitError):
        fit_estimate.read_points(text)


def test_constant_levels_cannot_fit():
    lines = [f"point {7.0 + index / 100} {20000 + index} 1 2" for index in range(20)]
    with pytest.raises(fit_estimate.FitError):
        fit_estimate.fit(fit_estimate.read_points("\n".join(lines)))
