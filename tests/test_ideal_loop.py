"""Control logic in the ideal loop, at the unit of each corner"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/bench/cdc_ideal_loop_tb.sv", "model/cdc_loop.sv", "rtl/cdc_ctrl.sv"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

_FIGURES = re.compile(r"^(\w+)\s+T ([0-9.]+) offsets ([-+0-9. ]+): peak ([0-9.]+) fF, INL ([0-9.]+) fF, "
                      r"three-point ([0-9.]+) fF, 2\.5 pF (\d+), 12 pF (\d+)$", re.M)


def read_figures(text):
    """Return the figures of every lane, in the order printed."""
    lanes = []
    for match in _FIGURES.finditer(text):
        lanes.append({"corner": match[1], "threshold": float(match[2]), "offsets": match[3].split(),
                      "peak": float(match[4]), "inl": float(match[5]), "three_point": float(match[6]),
                      "low": int(match[7]), "high": int(match[8])})
    return lanes


def test_ideal_loop_sweep(tmp_path):
    image = tmp_path / "ideal_loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in SOURCES], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(done.stdout)

    # Refuse a run that completed no conversion or reported a failure
    conversions = re.search(r"^(\d+) conversions$", done.stdout, re.M)
    assert conversions, "the bench did not report its conversions"
    assert int(conversions[1]) == 1203, f"{conversions[1]} conversions, expected 1203"
    assert "FAIL" not in done.stdout
    assert re.search(r"^0 failures$", done.stdout, re.M), "the bench did not report its count"

    # Check every corner's figures and end codes
    lanes = read_figures(done.stdout)
    assert len(lanes) == 15, f"{len(lanes)} lanes printed figures, expected 15"
    nominal = [lane for lane in lanes if lane["threshold"] == 1.5 and set(lane["offsets"]) == {"+0.0"}]
    assert [lane["corner"] for lane in nominal] == CORNERS
    for lane in lanes:
        assert (lane["low"], lane["high"]) == (0, 16383), f"{lane['corner']} reads {lane['low']} and {lane['high']}"
        assert 0.0 < lane["peak"] < 1.0 and 0.0 < lane["inl"] < 1.0 and lane["three_point"] < 1.0
