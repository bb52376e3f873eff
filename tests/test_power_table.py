"""Datasheet table of the supply split"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import power_table  # noqa: E402

KEYS = [key for _, key, _ in power_table.ROWS]


def write_run(folder, figures, extra=""):
    log = folder / "spec" / "convert" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{key}_6p0_na = {value}\n" for key, value in figures.items()) + extra)
    return folder


def figures():
    values = {key: 10.0 * (index + 1) for index, key in enumerate(KEYS)}
    values["vref"] = sum(value for key, value in values.items() if key.startswith("vref_"))
    values["vdda"] = sum(value for key, value in values.items() if key.startswith("vdda_"))
    return values


def test_table_rows_in_power_and_share(tmp_path):
    print("known split: OTA1 at 50 nA is 0.090 uW, and the VDDA total is its own share of the whole")
    run = write_run(tmp_path, figures(), extra="error_6p0_ff = 3.0\nvdda_ota1_4p5_na = 999\n")
    target = tmp_path / "sheet.rst"
    target.write_text(f"before\n{power_table.START}\nstale table\n{power_table.END}\nafter\n")
    power_table.main(run, target, "a test run")
    text = target.read_text()
    assert text.startswith("before\n") and text.endswith("\nafter\n") and "stale table" not in text
    whole = 780.0
    assert "     - First integrator's amplifier\n     - 50.0\n     - 0.090\n" in text
    assert f"     - Total\n     - {sum(10.0 * i for i in range(5, 13)):.1f}\n" in text
    assert f"     - {100 / whole:.0%}\n" in text
    assert "999" not in text


def test_missing_figure_fails(tmp_path):
    print("a log without one block must fail")
    values = figures()
    del values["vdda_phases"]
    run = write_run(tmp_path, values)
    with pytest.raises(ValueError, match="vdda_phases"):
        power_table.read_figures(run / "spec" / "convert" / "tt" / "command.log")


def test_missing_log_and_markers_fail(tmp_path):
    print("no log, or a datasheet without its markers, must fail")
    with pytest.raises(ValueError):
        power_table.read_figures(tmp_path / "none.log")
    run = write_run(tmp_path, figures())
    target = tmp_path / "sheet.rst"
    target.write_text(f"{power_table.START}\nno end\n")
    with pytest.raises(ValueError):
        power_table.main(run, target, "a test run")


def test_garbled_figure_is_not_read(tmp_path):
    print("a garbled value is no figure, so the log lacks it")
    values = figures()
    run = write_run(tmp_path, {key: value for key, value in values.items() if key != "vref"},
                    extra="vref_6p0_na = twelve\n")
    with pytest.raises(ValueError, match="vref"):
        power_table.read_figures(run / "spec" / "convert" / "tt" / "command.log")
