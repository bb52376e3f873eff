"""Threshold search of the quantizer bench, on comparators with known thresholds"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
THRESHOLDS = ROOT / "benches/quantizer_thresholds.spice"
VDD = 1.8
VMID = 0.7
UNIT_STEP = 1.8 * 14.35 * 14.35 / (63.1 * 63.1)
DECISIONS = 8
CYCLES = 3 * DECISIONS + 1
FIRST = {"low": 1 + DECISIONS, "mid": 1, "high": 1 + 2 * DECISIONS}
FIGURES = ("threshold_low_mv", "offset_mid_mv", "threshold_high_mv", "lower_gap_units", "upper_gap_units")


def clock(cycle):
    return 2e-6 + cycle * 2e-6


def search(thresholds, v2_offset, decide=None):
    """y before each strobe and the decisions, as the bench's successive approximation makes them."""
    decide = decide or (lambda name, y: y > thresholds[name])
    ys, decisions = [0.0] * CYCLES, {name: [False] * CYCLES for name in FIRST}
    y = 0.0
    for name, start in sorted(FIRST.items(), key=lambda item: item[1]):
        if name != "mid":
            y = ys[DECISIONS] - 3 * v2_offset + (-0.14 if name == "low" else 0.14)
        for step in range(DECISIONS):
            cycle = start + step
            ys[cycle] = y + 3 * v2_offset
            for other in FIRST:
                decisions[other][cycle] = decide(other, ys[cycle])
            y += (-1 if decisions[name][cycle] else 1) * max(0.064 * 0.5 ** step, 0.001)
    return ys, decisions


def expected(ys, decisions):
    """Midpoint of each bracket, in V."""
    result = {}
    for name, start in FIRST.items():
        cycles = range(start, start + DECISIONS)
        below = max(ys[n] for n in cycles if not decisions[name][n])
        above = min(ys[n] for n in cycles if decisions[name][n])
        result[name] = (below + above) / 2
    return result


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def deck(ys, decisions, v2_offset, saved=("v(vdda)", "v(v1)", "v(v2)", "v(vmid)", "v(coml)", "v(compm)", "v(comph)")):
    v1 = [(0, VMID + (ys[0] - 3 * v2_offset) / 2)]
    for cycle in range(1, CYCLES):
        level = VMID + (ys[cycle] - 3 * v2_offset) / 2
        v1 += [(clock(cycle - 1) + 300e-9, v1[-1][1]), (clock(cycle - 1) + 301e-9, level)]
    sources = [f"vv1 v1 0 pwl({pwl(v1)})"]
    for name, node in (("low", "coml"), ("mid", "compm"), ("high", "comph")):
        points = [(0, 0.0)]
        for cycle in range(CYCLES):
            level = VDD if decisions[name][cycle] else 0.0
            points += [(clock(cycle) + 50e-9, points[-1][1]), (clock(cycle) + 51e-9, level)]
        sources.append(f"v{node} {node} 0 pwl({pwl(points)})")
    return "\n".join([
        "quantizer thresholds on known comparators",
        f"vdd vdda 0 {VDD}",
        f"vmid vmid 0 {VMID}",
        f"vv2 v2 0 {VMID + v2_offset}",
        *sources,
        f".tran 10n {clock(CYCLES - 1) + 0.6e-6:.4g}",
        f".save {' '.join(saved)}",
        f".csparam unit_step={UNIT_STEP}",
        f".include {THRESHOLDS}",
        ".end",
    ]) + "\n"


def run(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    print(f"running ngspice on {path}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.M) if name in FIGURES}


@pytest.mark.parametrize("thresholds", [
    {"low": -0.1403, "mid": 0.0022, "high": 0.1517},
    {"low": -0.1791, "mid": -0.0128, "high": 0.1064},
])
def test_known_thresholds(tmp_path, thresholds):
    ys, decisions = search(thresholds, 0.0007)
    answer = expected(ys, decisions)
    figures = run(tmp_path, deck(ys, decisions, 0.0007))
    assert figures["threshold_low_mv"] == pytest.approx(answer["low"] * 1e3, abs=0.05)
    assert figures["offset_mid_mv"] == pytest.approx(answer["mid"] * 1e3, abs=0.05)
    assert figures["threshold_high_mv"] == pytest.approx(answer["high"] * 1e3, abs=0.05)
    for name in FIRST:
        assert abs(answer[name] - thresholds[name]) < 0.001
    assert figures["lower_gap_units"] == pytest.approx((answer["mid"] - answer["low"]) / UNIT_STEP, abs=1e-3)
    assert figures["upper_gap_units"] == pytest.approx((answer["high"] - answer["mid"]) / UNIT_STEP, abs=1e-3)


def test_comparator_that_repeats_its_last_decision(tmp_path):
    thresholds = {"low": -0.1063, "mid": 0.0022, "high": 0.1517}
    last = {}

    def decide(name, y):
        if name != "low":
            return y > thresholds[name]
        shift = -0.0005 if last.get(name) else 0.0005
        last[name] = y > thresholds[name] + shift
        return last[name]

    ys, decisions = search(thresholds, 0.0007, decide)
    answer = expected(ys, decisions)
    figures = run(tmp_path, deck(ys, decisions, 0.0007))
    assert figures["threshold_low_mv"] == pytest.approx(answer["low"] * 1e3, abs=0.05)
    assert abs(answer["low"] - thresholds["low"]) < 0.001


def test_comparator_that_never_reads_one(tmp_path):
    thresholds = {"low": -0.14, "mid": 0.0, "high": 0.14}
    ys, decisions = search(thresholds, 0.0, lambda name, y: False if name == "mid" else y > thresholds[name])
    figures = run(tmp_path, deck(ys, decisions, 0.0))
    assert not {"offset_mid_mv", "lower_gap_units", "upper_gap_units"} & set(figures)


def test_decisions_out_of_order(tmp_path):
    thresholds = {"low": -0.14, "mid": 0.0, "high": 0.14}
    ys, decisions = search(thresholds, 0.0, lambda name, y: (y < -0.15) if name == "low" else y > thresholds[name])
    figures = run(tmp_path, deck(ys, decisions, 0.0))
    assert "offset_mid_mv" in figures
    assert not {"threshold_low_mv", "lower_gap_units"} & set(figures)


def test_missing_comparator_output(tmp_path):
    thresholds = {"low": -0.14, "mid": 0.0, "high": 0.14}
    ys, decisions = search(thresholds, 0.0)
    text = deck(ys, decisions, 0.0, saved=("v(vdda)", "v(v1)", "v(v2)", "v(vmid)", "v(coml)", "v(compm)"))
    text = re.sub(r"(?m)^vcomph .*\n", "", text)
    figures = run(tmp_path, text)
    assert not {"threshold_high_mv", "upper_gap_units"} & set(figures)
