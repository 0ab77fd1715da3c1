#!/usr/bin/env python3
"""Markdown results table of a signoff run, one line a row, for the README and the datasheet."""

import argparse
import collections
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss", "ff")
CPU_LINE = re.compile(r"^(\w+)\s+(\S+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s*$")
# what a row counts from, where its name alone would mislead a reader
ROW_NOTES = {"delay_t0": "from the ramp release"}


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def number(value):
    if value is None:
        return "none"
    size = abs(value)
    if size == 0:
        return "0"
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    if size >= 0.01:
        return f"{value:.3f}"
    return f"{value:.2g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if low is None and high is None:
        return "reported"
    if low is not None and high is not None:
        return f"{low} to {high}{unit}"
    return (f"at least {low}" if low is not None else f"at most {high}") + unit


# benches without a cells.spice of their own
LOGIC_VIEWS = {"sequencer": "RTL around the model in Icarus", "sequencer_reset": "RTL in Icarus",
               "sequencer_flow": "routed layout in OpenROAD"}


def view(spec, bench):
    """The netlists that a bench's runs simulated, from the first lines of their cells.spice."""
    if bench in LOGIC_VIEWS:
        return LOGIC_VIEWS[bench]
    prefix = {"model": "model against ", "power": "routed sequencer, "}.get(bench, "")
    return prefix + netlist_view(spec, bench)


def netlist_view(spec, bench):
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        return "not run"
    for run in sorted(os.listdir(folder)):
        path = os.path.join(folder, run, "cells.spice")
        if os.path.exists(path):
            with open(path) as handle:
                text = handle.read(200000)
            if "extracted by the project" in text:
                return "schematic, ft_vsdg extracted"
            return "schematic"
    return "no netlist"


def cell_text(corner, values, row):
    """One corner's figure: the value, the worst of the samples, or the sigma."""
    if not values:
        return ""
    sigma = [value for where, value in values if "sigma" in where]
    if sigma:
        return f"{number(sigma[0])} one sigma"
    samples = [value for where, value in values if "sample" in where and value is not None]
    if samples:
        if row.get("max") is None and row.get("min") is not None:
            worst = min(samples)
        else:
            worst = max(samples)
        return f"{number(worst)} worst of {len(samples)}"
    parts = []
    for where, value in values:
        extra = where[len(corner):].strip(" _,").replace("_", " ")
        parts.append(number(value) + (f" ({extra})" if extra else ""))
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, holding values.csv and the run folders")
    parser.add_argument("--cpu", help="the output of scripts/cpu_watch.py for the same run")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "fretrace.toml"))
    arguments = parser.parse_args()

    project = load(arguments.config)
    limits = load(os.path.join(ROOT, project["include"]))
    rows = limits.get("spec", []) + project.get("spec", [])

    found = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(os.path.join(arguments.spec, "values.csv")) as handle:
        for line in csv.DictReader(handle):
            where = line["where"]
            corner = re.split(r"[ _,]", where, 1)[0]
            value = float(line["value"]) if line["value"] not in ("", None) else None
            found[line["row"]][corner].append((where, value))

    cpu = collections.defaultdict(dict)
    if arguments.cpu:
        with open(arguments.cpu) as handle:
            for line in handle:
                match = CPU_LINE.match(line)
                if match:
                    cpu[match.group(1)][match.group(2)] = float(match.group(4))

    print("| Row | Limit | tt | ss | ff | View | Bench | CPU min tt/ss/ff |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            values = found.get(row["name"], {}).get(corner, [])
            cells.append(cell_text(corner, values, row))
        extra = [corner for corner in found.get(row["name"], {}) if corner not in CORNERS]
        if extra and not any(cells):
            cells[0] = "; ".join(cell_text(corner, found[row["name"]][corner], row) + f" ({corner})" for corner in extra)
        times = "/".join(number(cpu[bench][corner]) if corner in cpu.get(bench, {}) else "-" for corner in CORNERS)
        if times == "-/-/-":
            times = ""
        notes = [ROW_NOTES[row["name"]]] if row["name"] in ROW_NOTES else []
        notes += ["stretch"] if row.get("stretch") else []
        name = row["name"] + (f" ({', '.join(notes)})" if notes else "")
        print(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {view(arguments.spec, bench)} | {bench} | {times} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
