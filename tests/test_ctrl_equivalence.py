"""Icarus test of the conversion control against its reference"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests/cases/logic/cdc_ctrl_reference.sv"
BENCH = ROOT / "tests/bench/cdc_ctrl_equivalence_tb.sv"


def run_bench(folder, conversions, seed, change=None):
    """Run the logic beside a renamed copy of its reference and return what the bench printed."""
    text = REFERENCE.read_text()
    renamed = text.replace("module cdc_ctrl (", "module cdc_ctrl_reference (")
    assert renamed != text, "the reference has no cdc_ctrl module"
    if change:
        old, new = change
        assert old in renamed
        renamed = renamed.replace(old, new)
    copy = folder / "cdc_ctrl_reference.sv"
    copy.write_text(renamed)

    image = folder / "equivalence.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(ROOT / "model/cdc_loop.sv"),
                    str(ROOT / "rtl/cdc_ctrl.sv"), str(copy)], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+conversions={conversions}", f"+seed={seed}"],
                          capture_output=True, text=True, timeout=300, check=True)
    print(done.stdout)
    return done.stdout


def read_count(text, name):
    counts = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(counts) == 1, f"the bench printed {len(counts)} counts of {name}"
    return int(counts[0])


@pytest.mark.parametrize("seed", [1, 7])
def test_outputs_match_the_reference(tmp_path, seed):
    # Every output is compared after each edge and before the next, except RST1 and RST2, which now
    # move on the rising edge and are compared in phase 1 alone, where the reset windows use them
    text = run_bench(tmp_path, 600, seed)
    assert read_count(text, "mismatches") == 0
    assert read_count(text, "unknowns") == 0
    summary = re.search(r"^equivalence: (\d+) conversions \((\d+) at an end code, (\d+) power-downs\), (\d+) cycles",
                        text, re.M)
    assert summary, "the bench printed no summary"
    conversions, ends, power_downs, cycles = map(int, summary.groups())
    assert conversions == 600
    assert ends > 0 and power_downs > 0
    assert cycles > 80 * conversions


def test_bench_sees_a_reset_in_the_wrong_phase_1(tmp_path):
    # RST1 and RST2 are compared in phase 1 alone, since they move half a cycle after the reference's
    text = run_bench(tmp_path, 100, 1, change=("rst1 <= next < FineFirst", "rst1 <= next <= FineFirst"))
    assert read_count(text, "mismatches") > 0


def test_bench_sees_a_longer_end_run(tmp_path):
    text = run_bench(tmp_path, 300, 1, change=("EndRun = 8;", "EndRun = 9;"))
    assert read_count(text, "mismatches") > 0
