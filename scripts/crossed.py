#!/usr/bin/env python3
"""Short benches at the crossed corners"""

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

ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at (?P<corner>\S+)$")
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
        if line.startswith(f"{bench} {corner}:"):
            figures = {}
            printed = line.split(":", 1)[1]

            # signoff prints a failed run's error where the figures go
            if "=" not in printed:
                raise ValueError(f"{bench} at {corner}:{printed}")
            for item in printed.split(","):
                name, _, value = item.strip().partition("=")
                if not value:
                    raise ValueError(f"{bench} at {corner}: garbled figure {item!r}")
                figures[name] = value
        elif UNMEASURED.match(line):
            match = UNMEASURED.match(line)
            rows.append({"row": match["row"], "status": f"not measured: {match['fault']}",
                         "value": "", "unit": "", "limit": "", "corner": corner})
        elif line.startswith("row "):
            match = ROW.match(line)
            if not match or match["corner"] != corner:
                raise ValueError(f"{bench} at {corner}: unread row line {line!r}")
            rows.append(match.groupdict())
    if figures is None:
        raise ValueError(f"{bench} at {corner}: no figures printed")
    return figures, rows


def run(bench, corner):
    log = OUT / f"{bench}.{corner}.log"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print(f"{bench} at {corner}: exit {result.returncode}", flush=True)
    return parse(bench, corner, result.stdout)


def run_bench(bench, names):
    results = {}
    for corner in names:
        try:
            results[corner] = run(bench, corner)
        except (ValueError, OSError) as error:
            print(f"error: {error}", flush=True)
            results[corner] = error
    return results


def table(results, names):
    lines = ["| Corner | Bench | Row | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|---|"]
    loose = []
    failed = 0
    for corner in names:
        for bench in BENCHES:
            result = results[bench][corner]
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


def main():
    names = corners(CONFIG)
    OUT.mkdir(parents=True, exist_ok=True)

    # Run up to four benches at a time, each through its corners in turn, one ngspice process each
    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        jobs = {bench: pool.submit(run_bench, bench, names) for bench in BENCHES}
        results = {bench: job.result() for bench, job in jobs.items()}

    text, failed = table(results, names)
    (OUT / "table.md").write_text(text)
    print(text)
    if failed:
        print(f"{failed} runs or rows gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
