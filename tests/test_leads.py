"""Tests of the lead capacitance table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import leads  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOG = (Path(__file__).resolve().parent / "cases" / "leads" / "leads_10p.tt.log").read_text()
BOUNDS = {"function": (-60, 60), "nonlinearity": (None, 1.0), "v1_swing": (None, 0.35),
          "v2_swing": (None, 0.35), "active_power": (None, 4.0)}


def figures(**changes):
    values = leads.case_figures("leads_10p", LOG)
    values.update(changes)
    return values


def rows(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("=")}


def test_limits_come_from_the_rows_of_convert():
    bounds = leads.limits([ROOT / path for path in leads.LIMITS])
    assert bounds["function"] == (-60, 60)
    assert bounds["nonlinearity"] == (None, 1.0)
    assert bounds["v1_swing"] == (None, 0.35)
    assert bounds["active_power"] == (None, 4.0)


def test_limits_refuse_a_missing_row(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "function"\nfigure = "convert.error_6p0_ff"\nmin = -60\nmax = 60\n')
    with pytest.raises(ValueError):
        leads.limits([config])


def test_case_figures_read_a_known_log():
    values = leads.case_figures("leads_10p", LOG)
    assert [values[code] for code in leads.CODES] == [3297, 6792, 10307]
    assert values["error_6p0_ff"] == -9.0352
    assert values["nonlinearity_ff"] == 4.291
    assert values["v1_swing_v"] == 0.3253
    assert values["v2_swing_v"] == 0.096
    assert values["power_uw"] == 3.2488


def test_table_marks_each_miss_and_only_those():
    text, failed = leads.table({"leads_10p": figures(error_6p0_ff=-72.5, v1_swing_v=0.27)}, BOUNDS)
    line = rows(text)["leads_10p"]
    assert failed == 3
    assert "3297 / 6792 / 10307" in line
    assert "-72.5 *" in line and "4.29 *" in line
    assert "0.27 *" not in line and "3.25 *" not in line
    assert "missed function, nonlinearity" in line


def test_table_holds_a_just_met_reading():
    text, _ = leads.table({"leads_10p": figures(error_6p0_ff=60.0, nonlinearity_ff=0.4)}, BOUNDS)
    assert rows(text)["leads_10p"].endswith("met")


def test_worst_keeps_the_sign_in_either_order():
    for order in ([-70.0, 65.0], [65.0, -70.0]):
        assert leads.worst(order) == -70.0
    for order in ([0.2, 0.9], [0.9, 0.2]):
        assert leads.worst(order) == 0.9


def test_table_worst_row_in_either_order():
    low = figures(error_6p0_ff=-7.0, nonlinearity_ff=0.2, v1_swing_v=0.41)
    high = figures(error_6p0_ff=12.0, nonlinearity_ff=0.9, v1_swing_v=0.26)
    for first, second in ((low, high), (high, low)):
        results = {"leads_5p": first, "leads_10p": second}
        text, _ = leads.table(results, BOUNDS)
        line = rows(text)["Worst"]
        assert line.split()[1:4] == ["12", "0.9", "0.41"]


def test_table_counts_a_failed_run_and_a_case_not_run():
    text, failed = leads.table({"leads_10p": ValueError("leads_10p at tt: no figures printed")}, BOUNDS)
    assert failed == len(leads.CASES)
    assert "failed: leads_10p at tt: no figures printed" in rows(text)["leads_10p"]
    assert "failed: not run" in rows(text)["leads_5p"]


@pytest.mark.parametrize("text", [
    "",
    "leads_10p tt: convert: ngspice exited with 1; see build/leads/leads_10p/run.log\n",
    LOG.replace("leads_10p tt:", "leads_10p ss_cold:"),
    LOG.replace(", nonlinearity_ff=4.291", ""),
    LOG.replace("code_6p0=6792", "code_6p0=67.9x"),
    LOG.replace("v1_swing_v=0.3253", "v1_swing_v"),
    LOG.replace("sns_lead_pf=10", "sns_lead_pf=1"),
])
def test_case_figures_refuse_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        leads.case_figures("leads_10p", text)


def test_insert_replaces_only_the_generated_part():
    document = f"Title\n\n{leads.START}\n\nold\n\n{leads.END}\nafter\n"
    text = leads.insert(document, "new\n")
    assert "old" not in text and "new" in text
    assert text.startswith("Title") and text.endswith("after\n")


@pytest.mark.parametrize("document", ["no markers\n", f"{leads.END}\n{leads.START}\n",
                                      f"{leads.START}\n{leads.START}\n{leads.END}\n"])
def test_insert_refuses_a_document_without_its_markers(document):
    with pytest.raises(ValueError):
        leads.insert(document, "table")


def test_document_holds_its_markers():
    leads.insert((ROOT / leads.DOC).read_text(), "")


def test_chosen_cases_default_to_every_case_and_refuse_an_unknown_one():
    assert leads.chosen(None) == list(leads.CASES)
    assert leads.chosen("leads_5p,leads_sns_10p") == ["leads_5p", "leads_sns_10p"]
    for text in ("leads_20p", "leads_5p,", ","):
        with pytest.raises(ValueError):
            leads.chosen(text)
