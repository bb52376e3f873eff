"""Tests of the logic bench's script and of the bench itself on stand-in models"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402

BENCH = """sweep: 48 inputs in each of 3 lanes, tolerance 0.50 fF
FAIL dwa_pointer cap_low at 575.0 us: packet 9 takes 0008, expected 1 units from unit 2
ok drdy_strobe nominal: 62 evaluations
ok drdy_strobe cap_low: 62 evaluations
FAIL dwa_pointer nominal: 2265 of 4751 evaluations failed
FAIL dwa_pointer cap_low: 1925 of 4751 evaluations failed
ok sequence cap_low: 1 evaluations
failed checks: dwa_pointer.nominal dwa_pointer.cap_low
failures = 2
benches/cdc_logic_tb.sv:439: $finish called at 299187500000 (1ps)
"""

RESET = """power_up: PD raised at 1 us with CLK and START unknown to the logic
FAIL power_up: EXC_EN unknown at 1.001 us (PD 1): SEL 0000000000000000 BASE_EN 0 EXC_EN x RST 11 DOUT 0 DRDY 0
held: PD high since time zero, watched from 50.0 us
FAIL held: DRDY unknown at 50.001 us (PD 1): SEL 0000000000000000 BASE_EN 0 EXC_EN 0 RST 11 DOUT 0 DRDY x
conversions: power_up 3, held 3
reset_unknowns = 2
"""


def test_failures_known_answer():
    assert logic.read_failures(BENCH) == (2, ["dwa_pointer.nominal", "dwa_pointer.cap_low"])


def test_failures_of_a_clean_run():
    text = "ok dwa_pointer nominal: 4751 evaluations\nfailed checks: none\nfailures = 0\n"
    assert logic.read_failures(text) == (0, [])


@pytest.mark.parametrize("old, new", [
    ("failures = 2\n", ""),
    ("failures = 2\n", "failures = 2\nfailures = 2\n"),
    ("failures = 2", "failures = two"),
    ("failures = 2", "failures = 3"),
    ("failures = 2", "failures = 1"),
    ("failed checks: dwa_pointer.nominal dwa_pointer.cap_low\n", ""),
    (" dwa_pointer.cap_low\n", " dwa_pointer.cap_high\n"),
    ("FAIL dwa_pointer cap_low: 1925 of 4751 evaluations failed\n", ""),
    ("sweep:", "ERROR: cdc_logic_tb.sv:12: sweep:"),
])
def test_failures_refuse_a_garbled_summary(old, new):
    assert old in BENCH
    with pytest.raises(logic.LogicError):
        logic.read_failures(BENCH.replace(old, new))


def test_failures_refuse_a_summary_without_outcomes():
    with pytest.raises(logic.LogicError, match="no check outcomes"):
        logic.read_failures("failed checks: none\nfailures = 0\n")


def test_unknowns_known_answer():
    assert logic.read_unknowns(RESET) == 2
    assert logic.read_unknowns(re.sub(r"^FAIL .*\n", "", RESET, flags=re.M).replace("= 2", "= 0")) == 0


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 2\n", ""),
    ("reset_unknowns = 2", "reset_unknowns = 1"),
    ("reset_unknowns = 2", "reset_unknowns = x"),
    ("conversions:", "FATAL: conversions:"),
])
def test_unknowns_refuse_a_garbled_count(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_unknowns(RESET.replace(old, new))


def run_script(tmp_path, model, path=None):
    environment = dict(os.environ, CDC_MODEL=model, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "scripts/logic.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(failures|reset_unknowns) = (\d+)$", text, re.M)}


def test_ideal_stand_in_passes(tmp_path):
    done = run_script(tmp_path, "tests/cases/logic/cdc_model_ideal.sv")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_faulty_stand_in_fails_its_checks(tmp_path):
    done = run_script(tmp_path, "tests/cases/logic/cdc_model_faulty.sv")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["failures"] > 0 and found["reset_unknowns"] == 4
    listed = re.search(r"^failed checks: (.*)$", done.stdout, re.M)[1].split()
    for name in ["drdy_strobe.nominal", "drdy_strobe.cap_low", "dout_hold.cap_high"]:
        assert name in listed


def test_missing_model_fails(tmp_path):
    done = run_script(tmp_path, "tests/cases/logic/no_such_model.sv")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert figures(done.stdout) == {}


def test_missing_simulator_fails(tmp_path):
    done = run_script(tmp_path, "tests/cases/logic/cdc_model_ideal.sv", path=str(tmp_path))
    assert done.returncode != 0
    assert figures(done.stdout) == {}
