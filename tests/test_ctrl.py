"""Icarus test of the conversion control's START and PD sequencing"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_start_and_power_down_sequencing(tmp_path):
    image = tmp_path / "start_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/bench/cdc_ctrl_start_tb.sv"),
                    str(ROOT / "model/cdc_loop.sv"), str(ROOT / "rtl/cdc_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(done.stdout)
    assert "FAIL" not in done.stdout
    assert re.search(r"^0 failures$", done.stdout, re.M), "the bench did not report its count"
    assert done.stdout.count("ok START falling") == 5
