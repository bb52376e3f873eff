#!/usr/bin/env python3
"""Short benches and conversions at the crossed corners"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "corners/crossed.toml"
BENCHES = ("quantizer", "ota", "comparator", "bias", "startup", "stability", "phases", "pd_current")
OUT = Path("build/crossed")

# Conversions at the four corners where process, supply and temperature cross
CONVERT_CORNERS = ("ss_hv_cold", "ss_lv_hot", "ff_lv_hot", "ff_hv_cold")

ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) "
                 r"at (?P<corner>\S+)(?: (?P<condition>\w+=[^\s;]+))?(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+))?$")
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\S+?)(?: (?P<condition>\w+=\S+))?:(?P<printed>.*)$")
UNMEASURED = re.compile(r"^row (?P<row>\w+), not measured: (?P<fault>.*)$")


def corners(config):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    names = [corner["name"] for corner in table.get("corner", [])]
    if not names:
        raise ValueError(f"{config} names no corner of its own")
    return names


def parse(bench, corner, text):
    figures = None
    rows = []
    for line in text.splitlines():
        line = line.strip()
        heading = FIGURES.match(line)
        if heading and heading["bench"] == bench and heading["corner"] == corner:
            figures = figures or {}
            printed = heading["printed"]

            # signoff prints a failed run's error where the figures go
            if "=" not in printed:
                raise ValueError(f"{bench} at {corner}:{printed}")

            # Name the figures of a run at a row's own condition (a supply, say) after it
            suffix = f" at {heading['condition']}" if heading["condition"] else ""
            for item in printed.split(","):
                name, _, value = item.strip().partition("=")
                if not name or not value:
                    raise ValueError(f"{bench} at {corner}: garbled figure {item!r}")
                figures[name + suffix] = value
        elif UNMEASURED.match(line):
            match = UNMEASURED.match(line)
            rows.append({"row": match["row"], "status": f"not measured: {match['fault']}",
                         "value": "", "unit": "", "limit": "", "corner": corner})
        elif line.startswith("row "):
            match = ROW.match(line)
            if not match or match["corner"] != corner:
                raise ValueError(f"{bench} at {corner}: unread row line {line!r}")
            row = match.groupdict()

            # Keep the condition of the worst value, and the range of a row judged at several
            if row["condition"]:
                row["value"] += f" at {row['condition']}"
            if row["count"]:
                row["value"] += f" ({row['count']} values, {row['low']} to {row['high']})"
            rows.append({key: row[key] for key in ("row", "status", "value", "unit", "limit", "corner")})
    if figures is None:
        raise ValueError(f"{bench} at {corner}: no figures printed")
    return figures, rows


def expected(names):
    """Every bench and corner that the table holds, conversions first because they take longest."""
    return ([("convert", corner) for corner in CONVERT_CORNERS if corner in names]
            + [(bench, corner) for bench in BENCHES for corner in names])


def jobs(names):
    missing = set(CONVERT_CORNERS) - set(names)
    if missing:
        raise ValueError(f"{CONFIG} lacks the conversion corners {', '.join(sorted(missing))}")
    return expected(names)


def workers(requested, cores):
    """Runs at once: each holds one ngspice process, and never more of them than the machine's cores."""
    if requested is None:
        return max(1, min(4, cores))
    if not 1 <= requested <= cores:
        raise ValueError(f"--jobs must be 1 to {cores}, the machine's cores")
    return requested


def run(bench, corner):
    log = OUT / f"{bench}.{corner}.log"

    # Give each run its own folder, since signoff empties and locks the folder of a run
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                             "--out", str(OUT / "runs" / f"{bench}.{corner}")],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    return parse(bench, corner, result.stdout)


def run_job(job):
    try:
        return run(*job)
    except (ValueError, OSError) as error:
        print(f"error: {error}", flush=True)
        return error


def table(results, names):
    lines = ["| Corner | Bench | Row | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|---|"]
    loose = []
    failed = 0
    wanted = expected(names)
    for corner in names:
        for bench in BENCHES + ("convert",):
            if (bench, corner) not in wanted:
                continue
            result = results.get(bench, {}).get(corner, ValueError(f"{bench} at {corner}: no result"))
            if isinstance(result, Exception):
                lines.append(f"| {corner} | {bench} | | | | | not run: {result} |")
                failed += 1
                continue
            figures, rows = result
            for row in rows:
                failed += row["status"].startswith("not measured")
                lines.append(f"| {corner} | {bench} | {row['row']} | {row['value']} | {row['unit']} "
                             f"| {row['limit']} | {row['status']} |")
            if not rows:
                text = ", ".join(f"{name} = {value}" for name, value in figures.items())
                loose.append(f"| {corner} | {bench} | {text} |")
    lines += ["", "Figures of runs that feed no row at that corner:", "",
              "| Corner | Bench | Figures |", "|---|---|---|"] + loose
    return "\n".join(lines) + "\n", failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Short benches and conversions at the crossed corners")
    parser.add_argument("--jobs", type=int, help="runs at once (default 4, at most the machine's cores)")
    options = parser.parse_args(arguments)
    try:
        count = workers(options.jobs, os.cpu_count() or 1)
        names = corners(CONFIG)
        todo = jobs(names)
    except ValueError as error:
        parser.error(str(error))
    OUT.mkdir(parents=True, exist_ok=True)

    # Run the jobs on a fixed pool, one ngspice process each
    print(f"crossed: {len(todo)} runs, {count} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=count) as pool:
        done = pool.map(run_job, todo)
        results = {}
        for (bench, corner), result in zip(todo, done):
            results.setdefault(bench, {})[corner] = result

    text, failed = table(results, names)
    (OUT / "table.md").write_text(text)
    print(text)
    if failed:
        print(f"{failed} runs or rows gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
