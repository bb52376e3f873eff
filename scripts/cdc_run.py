"""Decks that hold the control logic, run outside signoff's own deck runner"""

import os
import subprocess
from pathlib import Path

import cdc_bank as bank
import cdc_measure as measure
import cdc_power as power

ROOT = Path(__file__).resolve().parent.parent

# Lead capacitances of benches/conversion.spice, as the sensor's own defaults
LEADS = {"cexc": "1e-12", "csns": "1e-12"}


def levels():
    """The hand-written levels of the core, by file name."""
    return {path.name: path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))}


def write_deck(folder, body, parameters, supply=False):
    """Write a deck from a bench body, with the corner's models and cells and the given .params.

    With supply set, the deck includes copies of the hand-written levels in which every leaf instance
    draws its supplies through its own zero-volt source, and measures each source's mean current.
    """
    folder.mkdir(parents=True, exist_ok=True)

    # Link the logic beside the deck: ngspice lowers the case of a path in sim_args
    link = folder / "cdc_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/cdc_ctrl.vvp")
    logic = (ROOT / "benches/logic.spice").read_text().replace("$ROOT/build/rtl/cdc_ctrl.vvp", "./cdc_ctrl.vvp")
    (folder / "logic.spice").write_text(logic)

    text = (ROOT / "benches" / body).read_text()

    # Keep a bench's own title line as a comment below the run's title
    if not text.startswith("*"):
        text = "* " + text
    included = ROOT / "spice"
    if supply:
        written, sources = power.split(levels())
        folder_levels = folder / "split"
        folder_levels.mkdir(exist_ok=True)
        for name, level in written.items():
            (folder_levels / name).write_text(level)
        included = folder_levels
        text = power.insert(text, sources)
    text = text.replace(".include ../spice/", f".include {included}/")
    text = text.replace(".include sensor.spice", f".include {ROOT}/benches/sensor.spice")
    text = text.replace(".include logic.spice", f".include {folder}/logic.spice")
    text = text.replace(".include quantizer_thresholds.spice", f".include {ROOT}/benches/quantizer_thresholds.spice")

    # Read the bank's unit and baseline from the netlist that runs, extracted or not
    if bank.MARKER in text:
        text = bank.insert(text, Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    deck = folder / "run.sp"
    deck.write_text(
        f"{body} with {' '.join(f'{name}={value}' for name, value in parameters.items())}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        + "".join(f".param {name}={value}\n" for name, value in parameters.items())
        + text + ".end\n")
    return deck


def simulate(folder, body, parameters, supply=False):
    """Run one deck on one ngspice thread and return its values."""
    return run_deck(folder, body, write_deck(folder, body, parameters, supply))


def run_deck(folder, body, deck):
    """Run a written deck on one ngspice thread and return its values."""
    print(f"{body}: running in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    return measure.read_log(done.stdout + done.stderr)


def corner():
    """The corner's supply, reference and logic supply, and the run folder."""
    return (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_DVDD"]),
            Path(os.environ["SIGNOFF_DIR"]))
