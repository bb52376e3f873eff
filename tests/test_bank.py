"""Bank unit and baseline read from schematic and extracted netlists"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cdc_bank as bank  # noqa: E402
import cdc_measure as measure  # noqa: E402

CASES = ROOT / "tests/cases"
SCHEMATIC = (CASES / "capbank_schematic.spice").read_text()
EXTRACTED = (CASES / "capbank_extracted.spice").read_text()
PROBE = re.compile(r"@c\.xbank\.(\w+)(?:\.c1)?\[capacitance\]")


def evaluate(lines, capacitance):
    """Run the let lines in Python, with each probe read from the map of instance values."""
    values = {}
    for line in lines.splitlines():
        if not line.startswith("let "):
            continue
        name, expression = line[4:].split(" = ")
        expression = PROBE.sub(lambda match: repr(capacitance[match[1]]), expression)
        values[name] = eval(expression, {}, dict(values))
    return values


def wiring(netlist):
    return {words[0].lower(): float(words[3]) for words in map(str.split, netlist.splitlines())
            if words and words[0].lower().startswith("cw")}


def test_schematic_mean_unit_and_baseline():
    print("schematic: one unit 16 fF high, mean must move by 1 fF")
    capacitance = {f"xcu{index}": 420e-15 for index in range(16)}
    capacitance |= {f"xcb{index}": 420e-15 for index in range(7)}
    capacitance["xcu3"] = 436e-15
    values = evaluate(bank.control_lines(SCHEMATIC, "xbank"), capacitance)
    assert values["cu_f"] == pytest.approx(421e-15, rel=1e-9)
    assert values["coff_f"] == pytest.approx(7 * 420e-15, rel=1e-9)


def test_spare_and_dummies_are_left_out():
    terms = bank.plate_terms(EXTRACTED, "xbank")
    probes = [probe for net in terms.values() for probe in net]
    assert not any(".x23." in probe or ".x24." in probe or ".x25." in probe for probe in probes)
    assert len(terms["BOFF"]) == 8


def test_extracted_wiring_to_top_only():
    print("extracted: 19 fF of wiring on each unit, 133 fF on the baseline")
    capacitance = {f"x{index}": 420e-15 for index in range(26)} | wiring(EXTRACTED)
    capacitance["x12"] = 436e-15
    values = evaluate(bank.control_lines(EXTRACTED, "xbank"), capacitance)
    assert values["cu_f"] == pytest.approx(440e-15, rel=1e-9)
    assert values["coff_f"] == pytest.approx(7 * 420e-15 + 133e-15, rel=1e-9)


def test_unit_numbering_follows_the_nets():
    terms = bank.plate_terms(EXTRACTED, "xcore.xfront.xbank")
    assert terms["B0"] == ["@c.xcore.xfront.xbank.x15.c1[capacitance]", "@c.xcore.xfront.xbank.cw0[capacitance]"]
    assert terms["B15"][0] == "@c.xcore.xfront.xbank.x0.c1[capacitance]"


def test_insert_after_marker():
    deck = f"run\n{bank.MARKER}\n.endc\n"
    text = bank.insert(deck, SCHEMATIC)
    assert text.index(bank.MARKER) < text.index("let cu_f") < text.index("print cu_f coff_f") < text.index(".endc")


def test_unit_missing_fails():
    print("B7 with no MIM unit must fail")
    netlist = re.sub(r"(?m)^XCU7 .*\n", "", SCHEMATIC)
    with pytest.raises(measure.MeasureError, match="B7"):
        bank.control_lines(netlist)


def test_unit_on_wrong_net_fails():
    netlist = SCHEMATIC.replace("XCU7 TOP B7", "XCU7 TOP B6")
    with pytest.raises(measure.MeasureError, match="B7"):
        bank.control_lines(netlist)


def test_bank_missing_or_cut_fails():
    with pytest.raises(measure.MeasureError, match="cdc_capbank"):
        bank.control_lines("* empty\n")
    with pytest.raises(measure.MeasureError, match="cdc_capbank"):
        bank.control_lines(SCHEMATIC.replace(".ends", ""))


def test_port_order_garbled_fails():
    netlist = SCHEMATIC.replace("cdc_capbank TOP B0", "cdc_capbank B0 TOP")
    with pytest.raises(measure.MeasureError, match="TOP"):
        bank.control_lines(netlist)


def test_deck_without_marker_fails():
    with pytest.raises(measure.MeasureError, match="bank unit and baseline"):
        bank.insert("run\n.endc\n", SCHEMATIC)
