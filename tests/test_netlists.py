"""Port order of the netlisted leaf cells, which the hand-written levels rely on"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "cdc_bias": "VDDA VSSA PD IBIAS1 IBIAS2 VMID",
    "cdc_ota": "VDDA VSSA INP INN OUT IBIAS PD",
    "cdc_comparator": "VDDA VSSA INP1 INN1 INP2 INN2 STROBE COMP",
    "cdc_phases": "VDDA VSSA CLK PD RST1 RST2 PHI1 PHI2E PHI2 PHI1P STROBE R1 R1B R2 R2B",
    "cdc_plate_driver": "VREF VSSA SEL PHASE PLATE",
    "cdc_tgate": "VDDA VSSA A B EN",
    "cdc_strobe_driver": "VDDA VSSA STROBE PLATEH PLATEL STROBED",
    "cdc_capbank": "TOP " + " ".join(f"B{index}" for index in range(16)) + " BOFF VSSA",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_netlist_port_order(cell):
    netlist = ROOT / "build/netlist" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlist"
    header = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", netlist.read_text())
    assert header, f"{netlist} has no subcircuit line"
    assert header[1] == cell
    assert header[2].split() == PORTS[cell].split()


def test_every_leaf_is_checked():
    cells = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert cells == set(PORTS)
