"""Tests of the crossed-corner table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossed"
LOG = (CASES / "stability.ss_hv_cold.log").read_text()


def test_corners_are_the_files_own_in_order():
    assert crossed.corners(CASES / "crossed.toml") == ["sf_cold", "fs_hot"]


def test_corners_refuse_a_file_without_one(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/cdc.toml"\n')
    with pytest.raises(ValueError):
        crossed.corners(config)


def test_parse_reads_figures_and_both_verdicts():
    figures, rows = crossed.parse("stability", "ss_hv_cold", LOG)
    assert figures["pm_int2_deg"] == "52.5"
    assert figures["ugf_int1_hz"] == "62691"
    assert [row["status"] for row in rows] == ["met on the schematic", "missed on the schematic"]
    assert rows[1]["value"] == "52.5"
    assert rows[1]["limit"] == "at least 55"


def test_table_keeps_a_miss_in_either_order():
    for order in (["sf_cold", "fs_hot"], ["fs_hot", "sf_cold"]):
        result = crossed.parse("stability", "ss_hv_cold", LOG)
        results = {bench: {corner: result for corner in order} for bench in crossed.BENCHES}
        text, failed = crossed.table(results, order)
        assert failed == 0
        assert text.count("| missed on the schematic |") == len(order) * len(crossed.BENCHES)


def test_parse_reads_an_unmeasured_row():
    _, rows = crossed.parse("stability", "ss_hv_cold",
                            "stability ss_hv_cold: pm_int1_deg=70\nrow phase_margin_int2, not measured: no value\n")
    assert rows[0]["status"] == "not measured: no value"


@pytest.mark.parametrize("text", [
    "",
    "stability ss_hv_cold: ngspice: Error: time reversal in Icarus Shim VPI!\n",
    LOG.replace("stability ss_hv_cold:", "stability tt:"),
    LOG.replace("pm_int2_deg=52.5", "pm_int2_deg"),
    LOG.replace("(at least 55) at ss_hv_cold", "at ss_hv_cold"),
    LOG.replace("at ss_hv_cold\nNot", "at tt\nNot"),
])
def test_parse_refuses_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        crossed.parse("stability", "ss_hv_cold", text)


def test_table_counts_a_run_without_figures_and_an_unmeasured_row():
    result = crossed.parse("stability", "ss_hv_cold", LOG)
    unmeasured = ({"pm": "1"}, [{"row": "phase_margin_int1", "status": "not measured: crash", "value": "",
                                 "unit": "", "limit": "", "corner": "sf_cold"}])
    results = {bench: {"sf_cold": result} for bench in crossed.BENCHES}
    results["ota"]["sf_cold"] = ValueError("ota at sf_cold: no figures printed")
    results["bias"]["sf_cold"] = unmeasured
    text, failed = crossed.table(results, ["sf_cold"])
    assert failed == 2
    assert "not run: ota at sf_cold: no figures printed" in text
