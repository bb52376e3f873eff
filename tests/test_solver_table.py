"""Tests of the solver settings table"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import solver_table  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "solver" / "tt.log").read_text()


def folder(base, changes=None):
    """A convert folder with the case log in every run, and some runs changed."""
    for name in solver_table.RUNS:
        (base / name).mkdir(parents=True)
        text = LOG
        for old, new in (changes or {}).get(name, []):
            text = text.replace(old, new)
        (base / name / "command.log").write_text(text)
    return base


def test_figures_of_a_known_log():
    values = solver_table.figures(LOG, "case")
    assert values["codes"] == [3304, 6798, 10292]
    assert values["cpu"] == [7.62, 7.83, 7.47]
    assert values["nonlinearity"] == 0.0


def test_a_moved_code_is_marked_with_its_sign(tmp_path):
    old = solver_table.read(folder(tmp_path / "old"))
    new = solver_table.read(folder(tmp_path / "new", {"ss_cold": [("code_6p0 = 6798", "code_6p0 = 6799")]}))
    assert solver_table.moved(old, new) == [("ss_cold", "6p0", 6798, 6799)]
    assert solver_table.moved(new, old) == [("ss_cold", "6p0", 6799, 6798)]
    assert "6798 / 6799 (moved by +1)" in solver_table.table(old, new, "a", "b")
    assert "6799 / 6798 (moved by -1)" in solver_table.table(new, old, "a", "b")


def test_equal_codes_are_not_marked(tmp_path):
    old = solver_table.read(folder(tmp_path / "old"))
    text = solver_table.table(old, old, "a", "b")
    assert "moved" not in text
    assert "     - 3304 / 3304" in text
    assert "     - 7.83 / 7.83" in text


def test_a_missing_run_fails(tmp_path):
    base = folder(tmp_path / "old")
    shutil.rmtree(base / "tt_sample_3")
    with pytest.raises(ValueError, match="tt_sample_3"):
        solver_table.read(base)


def test_a_missing_figure_fails():
    with pytest.raises(ValueError, match="code_7p5"):
        solver_table.figures(LOG.replace("code_7p5 = 10292", ""), "case")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        solver_table.figures(LOG.replace("code_6p0 = 6798", "code_6p0 = 67x8"), "case")
