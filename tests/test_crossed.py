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


CONVERT = (CASES / "convert.ff_lv_hot.log").read_text()
EVERY = ["ss_hv_cold", "ss_lv_hot", "ff_lv_hot", "ff_hv_cold", "sf_cold"]


def test_jobs_put_the_four_conversions_first():
    todo = crossed.jobs(EVERY)
    assert todo[:4] == [("convert", corner) for corner in crossed.CONVERT_CORNERS]
    assert ("convert", "sf_cold") not in todo
    assert len(todo) == 4 + len(crossed.BENCHES) * len(EVERY)
    assert len(set(todo)) == len(todo)


def test_jobs_refuse_a_configuration_without_the_conversion_corners():
    with pytest.raises(ValueError):
        crossed.jobs(["ss_hv_cold", "sf_cold"])


@pytest.mark.parametrize("requested, cores, count", [(None, 8, 4), (None, 2, 2), (None, 1, 1), (8, 8, 8), (3, 8, 3)])
def test_workers_never_exceed_the_cores(requested, cores, count):
    assert crossed.workers(requested, cores) == count


@pytest.mark.parametrize("requested, cores", [(9, 8), (0, 8), (-1, 8), (2, 1)])
def test_workers_refuse_more_than_the_cores(requested, cores):
    with pytest.raises(ValueError):
        crossed.workers(requested, cores)


def test_parse_reads_a_conversion_and_its_swing_miss():
    figures, rows = crossed.parse("convert", "ff_lv_hot", CONVERT)
    assert figures["code_6p0"] == "8633"
    assert figures["v1_swing_v"] == "0.4601"
    swing = next(row for row in rows if row["row"] == "v1_swing")
    assert swing["status"] == "missed on the schematic"
    assert swing["value"] == "0.4601"
    assert swing["limit"] == "at most 0.35"
    function = next(row for row in rows if row["row"] == "function")
    assert function["value"] == "-8.2252"
    assert function["limit"] == "at least -60, at most 60"


def test_table_holds_conversions_at_their_corners_only():
    short = crossed.parse("stability", "ss_hv_cold", LOG)
    for names in (["ff_lv_hot", "sf_cold"], ["sf_cold", "ff_lv_hot"]):
        results = {bench: {corner: short for corner in names} for bench in crossed.BENCHES}
        results["convert"] = {"ff_lv_hot": crossed.parse("convert", "ff_lv_hot", CONVERT)}
        text, failed = crossed.table(results, names)
        assert failed == 0
        assert text.count("| ff_lv_hot | convert |") == 7
        assert "| sf_cold | convert |" not in text
        assert "| ff_lv_hot | convert | v1_swing | 0.4601 | V | at most 0.35 | missed on the schematic |" in text


def test_table_counts_a_missing_or_failed_conversion():
    short = crossed.parse("stability", "ss_hv_cold", LOG)
    results = {bench: {"ff_lv_hot": short} for bench in crossed.BENCHES}
    text, failed = crossed.table(results, ["ff_lv_hot"])
    assert failed == 1
    assert "not run: convert at ff_lv_hot: no result" in text
    results["convert"] = {"ff_lv_hot": ValueError("convert at ff_lv_hot: no figures printed")}
    text, failed = crossed.table(results, ["ff_lv_hot"])
    assert failed == 1
    assert "not run: convert at ff_lv_hot: no figures printed" in text


POWER_DOWN = (CASES / "pd_current.ff_lv_hot.log").read_text()


def test_parse_names_each_supply_and_keeps_the_worst_with_its_condition():
    print("pd_current at two supplies: each run's figures under its supply, the row's worst with its own")
    for text in (POWER_DOWN, "\n".join(reversed(POWER_DOWN.splitlines()[:2])) + "\n" + "\n".join(POWER_DOWN.splitlines()[2:])):
        figures, rows = crossed.parse("pd_current", "ff_lv_hot", text)
        assert figures["pd_current_na at vdd=1.62"] == "5.7813"
        assert figures["pd_current_na at vdd=1.98"] == "7.4839"
        assert "pd_current_na" not in figures
        assert rows == [{"row": "power_down_current", "status": "met on the schematic",
                         "value": "7.48386 at vdd=1.98 (2 values, 5.7813 to 7.4839)", "unit": "nA",
                         "limit": "at most 20", "corner": "ff_lv_hot"}]


@pytest.mark.parametrize("text", [
    POWER_DOWN.replace("at ff_lv_hot vdd=1.98;", "at ff_lv_hot vdd=;"),
    POWER_DOWN.replace("2 values from 5.7813 to 7.4839", "2 values from 5.7813"),
    POWER_DOWN.replace("at ff_lv_hot vdd=1.98;", "at ff_hot vdd=1.98;"),
    POWER_DOWN.replace("pd_current ff_lv_hot vdd=1.62:", "pd_current ff_hot vdd=1.62:").replace(
        "pd_current ff_lv_hot vdd=1.98:", "pd_current ff_hot vdd=1.98:"),
    POWER_DOWN.replace("pd_current_na=5.7813", "=5.7813"),
])
def test_parse_refuses_a_garbled_run_at_a_condition(text):
    with pytest.raises(ValueError):
        crossed.parse("pd_current", "ff_lv_hot", text)
