#!/usr/bin/env python3
"""Conversions with longer sensor leads"""

import argparse
import datetime
import os
import platform
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402

CONFIG = "corners/leads.toml"
CORNER = "tt"
LIMITS = ("signoff/cdc.toml", "signoff/cdc.limits.toml")
OUT = Path("build/leads")
DOC = Path("doc/leads.rst")
START = ".. table of make leads, start"
END = ".. table of make leads, end"

# EXC and SNS lead in pF, in the table's order
CASES = {
    "leads_5p": (5.0, 5.0),
    "leads_10p": (10.0, 10.0),
    "leads_exc_10p": (10.0, 1.0),
    "leads_sns_10p": (1.0, 10.0),
}

# Columns: heading, figure, row of the specification that judges it
COLUMNS = (
    ("Error at 6.0 pF (fF)", "error_6p0_ff", "function"),
    ("Nonlinearity (fF)", "nonlinearity_ff", "nonlinearity"),
    ("v1 swing (V)", "v1_swing_v", "v1_swing"),
    ("v2 swing (V)", "v2_swing_v", "v2_swing"),
    ("Power (uW)", "power_uw", "active_power"),
)
CODES = ("code_4p5", "code_6p0", "code_7p5")


def limits(paths=LIMITS):
    """Bounds of the rows that judge the columns, from the configuration and its locked limits."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    wanted = {row for _, _, row in COLUMNS}
    missing = wanted - rows.keys()
    if missing:
        raise ValueError(f"no row {', '.join(sorted(missing))} in {', '.join(map(str, paths))}")
    return {row: rows[row] for row in wanted}


def case_figures(bench, text):
    """The figures of one case's run, as numbers, checked against the leads that the case names."""
    figures, _ = crossed.parse(bench, CORNER, text)
    values = {}
    for name in CODES + tuple(figure for _, figure, _ in COLUMNS) + ("exc_lead_pf", "sns_lead_pf"):
        if name not in figures:
            raise ValueError(f"{bench}: no figure {name}")
        try:
            values[name] = int(figures[name]) if name in CODES else float(figures[name])
        except ValueError:
            raise ValueError(f"{bench}: garbled figure {name}={figures[name]!r}") from None
    leads = (values["exc_lead_pf"], values["sns_lead_pf"])
    if leads != CASES[bench]:
        raise ValueError(f"{bench}: ran with leads {leads} pF, not {CASES[bench]} pF")
    return values


def judge(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def bound_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != -high else f"within {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def worst(values):
    """The value farthest from zero, its sign kept."""
    return max(values, key=abs)


def table(results, bounds):
    """An RST table of every case, and the number of cases that gave no figures."""
    headings = ["Case", "EXC lead", "SNS lead", "Codes 4.5 / 6.0 / 7.5 pF"] + [heading for heading, _, _ in COLUMNS]
    headings.append("Result")
    rows = [["Limit", "", "", ""] + [bound_text(bounds[row]) for _, _, row in COLUMNS] + [""]]
    failed = 0
    for bench, (exc, sns) in CASES.items():
        result = results.get(bench, ValueError("not run"))
        if isinstance(result, Exception):
            failed += 1
            rows.append([bench, f"{exc:g} pF", f"{sns:g} pF", ""] + [""] * len(COLUMNS)
                        + [f"failed: {result}"])
            continue
        cells, missed = [], []
        for _, figure, row in COLUMNS:
            value = result[figure]
            met = judge(value, bounds[row])
            cells.append(f"{value:.3g}" + ("" if met else " *"))
            if not met:
                missed.append(row)
        codes = " / ".join(str(result[code]) for code in CODES)
        rows.append([bench, f"{exc:g} pF", f"{sns:g} pF", codes] + cells
                    + ["missed " + ", ".join(missed) if missed else "met"])

    # Worst of the cases that ran
    ran = [result for result in results.values() if not isinstance(result, Exception)]
    if ran:
        rows.append(["Worst", "", "", ""]
                    + [f"{worst([result[figure] for result in ran]):.3g}" for _, figure, _ in COLUMNS] + [""])

    widths = [max(len(line[index]) for line in [headings] + rows) for index in range(len(headings))]
    rule = " ".join("=" * width for width in widths)

    def format_line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    lines = [rule, format_line(headings), rule] + [format_line(row) for row in rows] + [rule]
    return "\n".join(lines) + "\n", failed


def provenance(command):
    """Command, date, commit, machine and corner of this run, taken when it starts."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    model = ""
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.exists():
        model = next((line.split(":", 1)[1].strip() for line in cpuinfo.read_text().splitlines()
                      if line.startswith("model name")), "")
    machine = f"{platform.node()}, {os.cpu_count()} cores" + (f", {model}" if model else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = (f"The table below comes from ``{command}`` started on {date} at commit ``{commit or 'unknown'}``"
            f"{' with uncommitted changes' if dirty else ''}, on {machine}, at corner {CORNER}. "
            "Every block is a schematic, and the capacitor bank is extracted from its layout.")
    return textwrap.fill(text, 100, break_long_words=False, break_on_hyphens=False)


def insert(document, text):
    """Replace the generated part of the document, between its two markers."""
    if document.count(START) != 1 or document.count(END) != 1 or document.index(START) > document.index(END):
        raise ValueError(f"{DOC} must hold each marker of the generated table once, in order")
    head, rest = document.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n\n{text}\n{END}{tail}"


def run(bench):
    log = OUT / f"{bench}.log"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "1",
                             "--out", str(OUT / bench)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print(f"{bench}: exit {result.returncode}", flush=True)
    return case_figures(bench, result.stdout)


def run_case(bench):
    try:
        return run(bench)
    except (ValueError, OSError) as error:
        print(f"error: {error}", flush=True)
        return error


def chosen(text):
    """The cases named on the command line, every case by default."""
    names = text.split(",") if text else list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        raise ValueError(f"no case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
    return names


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Conversions with longer sensor leads")
    parser.add_argument("--cases", help="these cases only, with commas between them; the others are tabled as not run")
    options = parser.parse_args(arguments)
    try:
        names = chosen(options.cases)
    except ValueError as error:
        parser.error(str(error))
    bounds = limits()
    OUT.mkdir(parents=True, exist_ok=True)
    document = DOC.read_text()
    insert(document, "")
    command = "make leads" if options.cases is None else f"scripts/leads.py --cases {options.cases}"
    heading = provenance(command)

    # Run the cases at once, one ngspice process each
    print(f"leads: {len(names)} cases at {CORNER}, logs in {OUT}", flush=True)
    with ThreadPoolExecutor(max_workers=min(len(names), os.cpu_count() or 1)) as pool:
        results = dict(zip(names, pool.map(run_case, names)))

    text, failed = table(results, bounds)
    DOC.write_text(insert(document, heading + "\n\n" + text))
    print(text)
    if failed:
        print(f"{failed} cases gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
