#!/usr/bin/env python3
"""Control logic through the OpenROAD flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "cdc_ctrl.sv"
SDC = ROOT / "flow" / "cdc_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"
ACTIVITY_BENCH = ROOT / "flow" / "cdc_ctrl_activity_tb.sv"
LOOP = ROOT / "model" / "cdc_loop.sv"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
THREADS = 2
TIMEOUT_S = 1500

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def sections(text):
    """Split the report at its '== name' lines into {name: [lines]}."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"report section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"report has no section '{name}'")
    return found[name]


def read_slack_table(lines, name):
    """Worst slack of each path group from report_checks -format slack_only."""
    groups = {}
    for line in lines:
        text = line.strip()
        if not text or re.fullmatch(r"Group\s+Slack", text) or re.fullmatch(r"-+", text):
            continue
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})", text)
        if not match:
            raise FlowError(f"section '{name}' has an unread line: {text}")
        groups[match.group(1)] = float(match.group(2))
    if not groups:
        raise FlowError(f"section '{name}' holds no constrained path")
    return groups


def read_slacks(text):
    """{(check, corner): {group: slack}} for setup and hold at each corner."""
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check} {corner}"
            slacks[(check, corner)] = read_slack_table(section(found, name), name)
    return slacks


def worst_slack(slacks, check):
    values = [slack for (kind, _), groups in slacks.items() if kind == check for slack in groups.values()]
    if not values:
        raise FlowError(f"no {check} slack was read")
    return min(values)


def read_rule_violations(text):
    """Slew, capacitance and fanout violators from report_check_types -violators."""
    count = 0
    for line in section(sections(text), "rules"):
        entry = line.strip()
        if not entry or entry in ("max slew", "max capacitance", "max fanout") or re.fullmatch(r"-+", entry):
            continue
        if re.fullmatch(r"Pin\s+Limit\s+\w+\s+Slack", entry):
            continue
        if not re.fullmatch(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)", entry):
            raise FlowError(f"the design rule report has an unread line: {entry}")
        count += 1
    return count


def read_activity(text):
    """Pins that the VCD annotated, from report_activity_annotation.

    Antenna diodes have no function, so their DIODE pins are the only ones allowed to go without.
    """
    counts, missing, listing = {}, [], False
    for line in section(sections(text), "activity"):
        text_line = line.strip()
        if not text_line:
            continue
        if listing:
            missing.append(text_line)
        elif text_line == "Unannotated pins:":
            listing = True
        else:
            match = re.fullmatch(r"(\w+)\s+(\d+)", text_line)
            if not match:
                raise FlowError(f"the activity report has an unread line: {text_line}")
            counts[match.group(1)] = int(match.group(2))
    if not counts.get("vcd"):
        raise FlowError("the VCD annotated no pin")
    if "unannotated" not in counts or counts["unannotated"] != len(missing):
        raise FlowError("the activity report does not list its unannotated pins")
    functional = [pin for pin in missing if not pin.endswith("/DIODE")]
    if functional:
        raise FlowError(f"{len(functional)} pins have no activity from the VCD, first {functional[0]}")
    return counts["vcd"]


def read_power(text):
    """Total and leakage power in watts from the 'power typical' section."""
    for line in section(sections(text), "power typical"):
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                internal, switching, leakage, total = (float(value) for value in fields[1:5])
            except ValueError:
                break
            if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
                raise FlowError(f"power columns do not add up: {line.strip()}")
            return total, leakage
    raise FlowError("the power report has no readable Total row")


def read_area(text):
    for line in section(sections(text), "area"):
        match = re.match(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", line.strip())
        if match:
            return float(match.group(1)), float(match.group(2))
    raise FlowError("the area report has no design area")


def read_cells(text):
    """Placed cells without fill and tap cells, from report_cell_usage."""
    counts = {}
    for line in section(sections(text), "cells"):
        match = re.match(rf"\s*([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+{NUMBER}\s*$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("the cell report has no total")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def read_route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, checked against the router's own DRC report."""
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"the routing metrics have no violation count ({error})") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"the routing violation count is not a count: {count!r}")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counts {count} violations but its DRC report lists {listed}")
    return count


def make(work, *targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "a") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} failed with exit code {result.returncode}, see {log}")


def flow_variables(work, log, *names):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *(f"print-{name}" for name in names)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(":")
        values[key.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise FlowError(f"the flow did not give {', '.join(missing) or 'its variables'}")
    return values


def convert(work, name, design):
    """Run one conversion at 6 pF on a design of the logic, dump its activity, and return its code."""
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    image, vcd, log = work / f"{name}.vvp", work / f"{name}.vcd", work / f"{name}.log"

    # Compile the cells without delays, so the activity has no glitches
    sources = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", design, LOOP, ACTIVITY_BENCH]
    with open(log, "w") as stream:
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image),
                                   *map(str, sources)], stdout=stream, stderr=subprocess.STDOUT, timeout=300)
    if compiled.returncode:
        raise FlowError(f"the {name} bench did not compile, see {log}")
    result = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}"], capture_output=True, text=True, timeout=600)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    code = re.search(r"^code (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode or not code or not vcd.is_file():
        raise FlowError(f"the {name} conversion did not finish, see {log}")
    return vcd, int(code.group(1))


def openroad(script, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                                stdout=stream, stderr=subprocess.STDOUT, env=environment, timeout=300)
    text = log.read_text()
    if result.returncode or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"{script.name} failed, see {log}")
    return text


def run(work):
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    # Start from an empty folder, because make would keep results older than the sources
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the stock flow stage by stage
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        make(work, stage, log=log)
    results = work / "results" / "sky130hd" / "cdc_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "cdc_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "cdc_ctrl" / "base"

    # Convert 6 pF on the RTL and on the routed netlist, whose run gives the activity
    print("flow: conversion at 6 pF on the RTL and the routed netlist", flush=True)
    _, expected = convert(work, "rtl", RTL)
    vcd, code = convert(work, "routed", results / "6_final.v")
    if code != expected:
        raise FlowError(f"the routed netlist read code {code} where the RTL read {expected}")
    print(f"flow: both read code {code}", flush=True)

    # Time the routed design, then read its power in a session of its own
    libraries = flow_variables(work, log, "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                       SLOW_LIB_FILES=libraries["SLOW_LIB_FILES"], FAST_LIB_FILES=libraries["FAST_LIB_FILES"],
                       TYPICAL_LIB_FILES=libraries["LIB_FILES"], FLOW_VCD=str(vcd))
    print("flow: timing of the routed design", flush=True)
    text = openroad(TIMING, work / "timing.log", environment)
    print("flow: power of the routed design", flush=True)
    power_text = openroad(POWER, work / "power.log", environment)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # Read every figure before printing any
    for path in (logs / "5_2_route.json", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    violations = read_route_violations((logs / "5_2_route.json").read_text(),
                                       (reports / "5_route_drc.rpt").read_text())
    slacks = read_slacks(text)
    rules = read_rule_violations(text)
    read_activity(power_text)
    total_w, leakage_w = read_power(power_text)
    area, utilization = read_area(text)
    cells = read_cells(text)

    for (check, corner), groups in slacks.items():
        print(f"flow: {check} {corner}: " + ", ".join(f"{group} {slack:.3f} ns" for group, slack in groups.items()))
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"rule_violations = {rules}")
    print(f"power_tt_uw = {total_w * 1e6:.4f}")
    print(f"leakage_tt_uw = {leakage_w * 1e6:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilization_pct = {utilization:.1f}")
    print(f"cells = {cells}")
    print(f"cpu_min = {cpu_s / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - started) / 60:.2f}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    try:
        run(work.resolve())
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
