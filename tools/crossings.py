#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py      shortest benches at crossings of the ranges
# ------------------------------------------------------------------------------
"""Runs the function, trip, delay and startup benches once at each crossing
and writes doc/crossings.rst. Run: make crossings (JOBS=6)."""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
CONFIG = BUILD / "crossings.toml"
TABLE = ROOT / "doc" / "crossings.rst"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

SUPPLIES = {1.08: 2.97, 1.32: 3.63}
TEMPERATURES = (-40, 85)


def crossings():
    """(name, process, passives, vdd, temp) for every crossing."""
    result = []
    for process in ("ss", "ff", "sf", "fs"):
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                result.append((process, "typ", vdd, temp))
    for process, passives in (("ss", "bcs"), ("ff", "wcs")):
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                result.append((process, passives, vdd, temp))
    return [(corner_name(*item),) + item for item in result]


def corner_name(process, passives, vdd, temp):
    side = "m40" if temp < 0 else str(temp)
    name = f"{process}_{side}_{vdd:.2f}".replace(".", "v")
    return name if passives == "typ" else f"{name}_{passives}"


def write_config(items):
    lines = ['include = "signoff/artbrownout.toml"', 'name = "artbrownout"']
    for name, process, passives, vdd, temp in items:
        lines += ["", "[[corner]]", f'name    = "{name}"', f'process = "{process}"']
        if passives != "typ":
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"', f'hbt     = "{passives}"']
        lines += [f"vdd     = {vdd}", f"temp    = {temp}", f"params  = {{vddio = {SUPPLIES[vdd]}}}"]
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

RUNS = [("function", None), ("trip", None), ("delay", None),
        ("startup", "ramp_us=1"), ("startup", "ramp_us=100")]
SUMMARY = re.compile(r"^(\w+) (\S+?)(?: [\w=.,]+)?: (.*)$")


def parse_summary(bench, corner, text):
    """Figures from the first summary line of a signoff sim run, or the error."""
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        body = match.group(3)
        if body.startswith("ngspice") or "=" not in body:
            return {}, body.split(";")[0]
        figures = {}
        for item in body.split(", "):
            name, _, value = item.partition("=")
            figures[name] = float(value.split("..")[0])
        return figures, ""
    return {}, "no summary line"


def run(bench, at, corner):
    out = BUILD / "runs" / f"{bench}_{at or 'once'}_{corner}".replace("=", "")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
               "--corner", corner, "--samples", "0", "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return parse_summary(bench, corner, result.stdout + result.stderr)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

COLUMNS = [("Crossing", 20), ("function", 9), ("early %", 8), ("fall mV", 8), ("rise mV", 8),
           ("hyst mV", 8), ("gain V/V", 9), ("delay us", 9), ("start 1", 8), ("start 100", 9)]


def cell(figures, error, name, digits):
    if error:
        return "fail"
    if name not in figures:
        return "none"
    return f"{figures[name]:.{digits}f}"


def table_rows(items, results):
    rows, notes = [], []
    for name, *_ in items:
        function, trip, delay, start_1, start_100 = (results[(bench, at, name)] for bench, at in RUNS)
        rows.append([name,
                     cell(*function, "ok", 0), cell(*function, "early_pct", 2),
                     cell(*trip, "fall_mv", 1), cell(*trip, "rise_mv", 1), cell(*trip, "hyst_mv", 1),
                     cell(*trip, "gain_vv", 1), cell(*delay, "det_us", 2),
                     cell(*start_1, "ok", 0), cell(*start_100, "ok", 0)])
        for (bench, at), (_, error) in zip(RUNS, (function, trip, delay, start_1, start_100)):
            if error:
                notes.append(f"{name}, {bench}{' ' + at if at else ''}: {error}")
    return rows, notes


def write_table(items, results, commit):
    rule = " ".join("=" * width for _, width in COLUMNS)
    rows, notes = table_rows(items, results)
    lines = ["=========================", "artbrownout crossing runs", "=========================", "",
             f"Generated by tools/crossings.py (`make crossings`) at commit {commit} on",
             f"{datetime.date.today().isoformat()}. Do not edit by hand.", "",
             "1 Results", "=========", "",
             "Each crossing runs the function, trip, delay and startup benches once, on the",
             "schematic of every cell that has no layout key, at trim code 16 and with no",
             "mismatch. Corner names give the MOS process, the temperature, the supply and,",
             "where they are not typical, the resistor, capacitor and bipolar corners. The",
             "table below gives each figure, with fail where the bench gave no value.", "",
             rule, " ".join(f"{title:<{width}}" for title, width in COLUMNS), rule]
    lines += [" ".join(f"{value:<{width}}" for value, (_, width) in zip(row, COLUMNS)) for row in rows]
    lines += [rule, ""]
    if notes:
        lines += ["2 Runs without a value", "======================", "",
                  "The runs below gave no value, with the first words of their error.", ""]
        lines += [f"- {note}" for note in notes] + [""]
    TABLE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args()
    items = crossings()
    write_config(items)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    jobs = [(bench, at, name) for name, *_ in items for bench, at in RUNS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    write_table(items, results, commit)
    failed = sum(1 for figures, error in results.values() if error)
    print(f"crossings: {len(jobs)} runs, {failed} without a value; table in {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
