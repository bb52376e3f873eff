#!/usr/bin/env python3
"""Logic bench and reset test of the control logic, in Icarus around the model"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# CDC_MODEL can name another copy of the model, relative to the project's root
MODEL = "model/cdc_model.sv"

BENCHES = {
    "logic": "benches/cdc_logic_tb.sv",
    "reset": "benches/cdc_reset_tb.sv",
}
SOURCES = ["rtl/cdc_ctrl.sv"]

# Each bench takes a few seconds; a run this long has stalled
TIMEOUT_S = 300

_FAILURES = re.compile(r"^failures = (\d+)$", re.M)
_FAILED_LIST = re.compile(r"^failed checks:(.*)$", re.M)
_OUTCOME = re.compile(r"^(ok|FAIL) (\w+) (\w+): (\d+ evaluations|\d+ of \d+ evaluations failed|never evaluated)$", re.M)
_UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)
_UNKNOWN_OUTPUT = re.compile(r"^FAIL \w+: \w+ unknown at ", re.M)
_TROUBLE = re.compile(r"^(error|fatal|internal error|segmentation fault)\b.*$", re.I | re.M)


class LogicError(Exception):
    pass


def read_failures(text):
    """Return the logic bench's failure count and failed checks; refuse a summary that does not add up."""
    trouble = _TROUBLE.search(text)
    if trouble:
        raise LogicError(f"the logic bench reported: {trouble[0]}")
    counts = _FAILURES.findall(text)
    lists = _FAILED_LIST.findall(text)
    if len(counts) != 1 or len(lists) != 1:
        raise LogicError(f"the logic bench printed {len(counts)} failure counts and {len(lists)} failed lists")
    count = int(counts[0])
    listed = lists[0].split()
    if listed == ["none"]:
        listed = []
    outcomes = _OUTCOME.findall(text)
    if not outcomes:
        raise LogicError("the logic bench printed no check outcomes")
    failed = [f"{name}.{lane}" for verdict, name, lane, _ in outcomes if verdict == "FAIL"]
    if count != len(listed) or sorted(failed) != sorted(listed):
        raise LogicError(f"the logic bench counts {count} failures, lists {len(listed)} and shows {len(failed)}")
    return count, listed


def read_unknowns(text):
    """Return the reset test's count of unknown outputs; refuse a count that its lines do not bear out."""
    trouble = _TROUBLE.search(text)
    if trouble:
        raise LogicError(f"the reset test reported: {trouble[0]}")
    counts = _UNKNOWNS.findall(text)
    if len(counts) != 1:
        raise LogicError(f"the reset test printed {len(counts)} counts of unknown outputs")
    count = int(counts[0])
    shown = len(_UNKNOWN_OUTPUT.findall(text))
    if count != shown:
        raise LogicError(f"the reset test counts {count} unknown outputs and shows {shown}")
    return count


def simulate(name, bench, model, folder):
    """Compile one bench with the model and the logic, run it, and return what it printed."""
    image = folder / f"{name}.vvp"
    sources = [ROOT / bench, model] + [ROOT / source for source in SOURCES]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    print(f"{name}: compiling {bench} with {model}", flush=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-Y", ".sv", "-y", str(model.parent),
                                "-y", str(ROOT / "model")] + [str(source) for source in sources],
                               capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"iverilog did not run: {error}") from error
    if built.returncode != 0:
        raise LogicError(f"iverilog exited with {built.returncode}:\n{built.stderr.strip()}")

    print(f"{name}: running in {folder}", flush=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"vvp did not finish: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if not re.match(r"^\w+ = ", line):
            print(f"  {line}", flush=True)
    if done.returncode != 0 or done.stderr.strip():
        raise LogicError(f"vvp exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = ROOT / os.environ.get("CDC_MODEL", MODEL)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    failures, listed = read_failures(simulate("logic", BENCHES["logic"], model, folder))
    unknowns = read_unknowns(simulate("reset", BENCHES["reset"], model, folder))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if listed:
        print(f"failed checks: {' '.join(listed)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
