"""Supply current of a conversion split by block"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cdc_measure as measure  # noqa: E402
import cdc_power as power  # noqa: E402

CASES = ROOT / "tests/cases"
LEVELS = {"levels.spice": (CASES / "power_levels.spice").read_text()}


def test_sources_of_small_core():
    print("small core: one source on each supply of each leaf instance, none on the hand-written level")
    written, sources = power.split(LEVELS)
    assert sources == [
        ("i(v.xcore.xint1.vsplit_vdda_ota)", "VDDA", "ota1"),
        ("i(v.xcore.xint1.vsplit_vdda_rin)", "VDDA", "switches"),
        ("i(v.xcore.vsplit_vdda_bias)", "VDDA", "bias"),
        ("i(v.xcore.vsplit_vref_d0)", "VREF", "drivers:units"),
        ("i(v.xcore.vsplit_vref_dexc)", "VREF", "drivers:excitation"),
    ]
    text = written["levels.spice"]
    assert "xdexc VREF_xdexc VSSA PD PD EXC cdc_plate_driver m=8" in text
    assert "xint1 VDDA VSSA VG V1 VMID IB PD cdc_int1" in text
    assert "xcmid VMID VSSA cmid_stand_in" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")
def test_split_of_known_currents_in_ngspice(tmp_path):
    print("ngspice: each leaf draws a known current, eight drivers in parallel draw eight times one")
    written, sources = power.split(LEVELS)
    (tmp_path / "levels.spice").write_text(written["levels.spice"])
    body = (f"supply split\n.include {CASES / 'power_leaves.spice'}\n.include levels.spice\n"
            "vdda vdda 0 1.8\nvref vref 0 1.8\nxcore vdda 0 vref 0 exc 0 cdc_core\n"
            ".save i(vdda) i(vref)\n.tran 1u 10u\n.control\nrun\n"
            "meas tran i_vdda avg i(vdda) from=1u to=10u\nmeas tran i_vref avg i(vref) from=1u to=10u\n"
            f"{power.MARKER}\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(power.insert(body, sources, start="1u", stop="10u"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = measure.read_log(done.stdout + done.stderr)
    sums = power.by_block(sources, values, values["i_vdda"], values["i_vref"])
    expected = {"vdda_ota1": 1.8e-6, "vdda_switches": 0.1e-6, "vdda_bias": 0.5e-6,
                "vref_units": 0.2e-6, "vref_excitation": 1.6e-6, "vdda_rest": 0.0, "vref_rest": 0.0}
    assert sums.keys() == expected.keys()
    for key, value in expected.items():
        assert sums[key] == pytest.approx(value, abs=1e-12), key


def test_deck_gets_saves_and_measures():
    print("deck: one save and one mean a source, the means inside .control")
    _, sources = power.split(LEVELS)
    deck = f".tran 1u 1m\n.save v(out)\n.control\nrun\n{power.MARKER}\n.endc\n"
    head, tail = power.insert(deck, sources, start="10u", stop="20u").split(".control")
    assert head.count(".save i(v.xcore.") == 5
    assert tail.count(" avg i(v.xcore.") == 5
    assert "meas tran supply4 avg i(v.xcore.vsplit_vref_dexc) from=10u to=20u" in tail


def test_missing_measure_fails():
    print("a source without its mean must fail")
    _, sources = power.split(LEVELS)
    with pytest.raises(measure.MeasureError):
        power.by_block(sources, {"supply0": 1e-9}, -1e-7, -1e-7)


def test_unknown_leaf_fails():
    print("a leaf cell with no block must fail")
    with pytest.raises(measure.MeasureError, match="cdc_other"):
        power.split({"levels.spice": LEVELS["levels.spice"].replace("cdc_tgate", "cdc_other")})


def test_garbled_levels_fail():
    print("no .ends, a short instance, no core and a deck without the marker must fail")
    text = LEVELS["levels.spice"]
    for garbled in (text.replace(".ends cdc_core", ""), text.replace("xbias VDDA VSSA PD IB VMID cdc_bias", "xbias"),
                    text.replace("cdc_core", "cdc_top")):
        with pytest.raises(measure.MeasureError):
            power.split({"levels.spice": garbled})
    _, sources = power.split(LEVELS)
    with pytest.raises(measure.MeasureError):
        power.insert(".control\nrun\n.endc\n", sources)


def test_real_levels_reach_every_block():
    print("core as written: both amplifiers, every role and the three kinds of plate on VREF")
    texts = {path.name: path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))}
    _, sources = power.split(texts)
    blocks = {block for _, _, block in sources}
    assert {"ota1", "ota2", "bias", "phases", "comparators", "strobe", "switches"} <= blocks
    assert {block for _, supply, block in sources if supply == "VREF"} == {
        "drivers:units", "drivers:baseline", "drivers:excitation"}
