"""Decks that the command benches write around a bench body"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cdc_run  # noqa: E402


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def includes(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_bench_title_becomes_a_comment(tmp_path, signoff_files):
    print("writing the quantizer bench as a model block run")
    deck = cdc_run.write_deck(tmp_path / "run", "quantizer.sp", {"cx": "6e-12"})
    lines = deck.read_text().splitlines()
    assert lines[0] == "quantizer.sp with cx=6e-12"
    assert lines[1:4] == [f".include {signoff_files[0]}", f".include {signoff_files[1]}", ".param cx=6e-12"]
    assert lines[4].startswith("* quantizer thresholds")


def test_commented_body_keeps_its_first_line(tmp_path, signoff_files):
    deck = cdc_run.write_deck(tmp_path / "run", "model_ota.sp", {})
    lines = deck.read_text().splitlines()
    assert lines[3] == "* Both OTAs for the behavioural model, on the converter's bias"


def test_every_include_is_absolute_and_present(tmp_path, signoff_files):
    deck = cdc_run.write_deck(tmp_path / "run", "quantizer.sp", {})
    paths = includes(deck.read_text())
    assert any(path.endswith("benches/quantizer_thresholds.spice") for path in paths)
    for path in paths:
        assert Path(path).is_absolute() and Path(path).is_file(), path


def test_missing_bench_fails(tmp_path, signoff_files):
    with pytest.raises(FileNotFoundError):
        cdc_run.write_deck(tmp_path / "run", "no_such_bench.sp", {})
