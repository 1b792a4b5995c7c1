#!/usr/bin/env python3
# README results table from a sign-off run

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results: written by scripts/results_table.py from a sign-off run; do not edit by hand -->"
END = "<!-- results end -->"


def rows_of(config):
    # Read the rows of a configuration and of the files that it includes, in order.
    data = tomllib.loads(config.read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += rows_of(Path(name))
    return rows + data.get("spec", [])


def values_of(run):
    # Collect each row's values by corner, over samples too.
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"results_table: {path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            sys.exit(f"results_table: {path} has no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0].split("_")[0] if record["where"].strip() else ""
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"results_table: {path}: row {record['row']} has no number: {record['value']!r}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.5g}"


def cell(values, unit):
    if not values:
        return "no figure"
    low, high = number(min(values)), number(max(values))
    text = low if low == high else f"{low} to {high}"
    return f"{text} {unit}".rstrip()


def printed(run, row, corner):
    """The values that a row's bench printed at a corner, from its command log"""
    bench, _, key = row.get("figure", "").partition(".")
    log = run / "spec" / bench / corner / "command.log"
    if not key or not log.is_file():
        return []
    return [float(value) for value in re.findall(rf"(?m)^{re.escape(key)} = (\S+)$", log.read_text(errors="replace"))
            if re.fullmatch(r"[-+0-9.eE]+", value)]


def corner_cells(row, found, run, skipped):
    """A row's cell at each corner. sign-off takes a row's values only where every corner gave one, so a
    figure that the bench printed at another corner is shown and marked as not taken."""
    judged = row.get("corners", CORNERS)
    cells = []
    for corner in CORNERS:
        if corner not in judged:
            cells.append(skipped)
        elif found.get(corner):
            cells.append(cell(found[corner], row.get("unit", "")))
        else:
            values = printed(run, row, corner)
            cells.append(cell(values, row.get("unit", "")) + " (printed, not taken)" if values else "no figure")
    return cells


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])} {unit}".rstrip())
    if "max" in row:
        parts.append(f"≤ {number(row['max'])} {unit}".rstrip())
    text = ", ".join(parts)
    if row.get("stretch"):
        return f"{text} (stretch)" if text else "printed (stretch)"
    return text


def table(configs, runs, label):
    lines = ["| Row | What it holds | tt | ss | ff | Limit |", "|---|---|---|---|---|---|"]
    for config, run in zip(configs, runs):
        values = values_of(run)
        for row in rows_of(config):
            cells = corner_cells(row, values.get(row["name"], {}), run, "–")
            lines.append(f"| `{row['name']}` | {row.get('about', '')} | {' | '.join(cells)} | {limit(row)} |")
    return "\n".join([BEGIN, "", f"Run: {label}.", ""] + lines + ["", END])


def split_pairs(pairs, tool):
    # Each CONFIG=RUN argument as a configuration that exists and its run folder
    configs, runs = [], []
    for pair in pairs:
        if "=" not in pair:
            sys.exit(f"{tool}: expected CONFIG=RUN, got {pair!r}")
        config, run = (Path(part) for part in pair.split("=", 1))
        if not config.is_file():
            sys.exit(f"{tool}: {config} is missing")
        configs.append(config)
        runs.append(run)
    return configs, runs


def main():
    parser = argparse.ArgumentParser(description="Write the README results table from a sign-off run")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=RUN",
                        help="a configuration and its run folder, such as "
                             "signoff/gatherclock.toml=build/signoff/gatherclock")
    parser.add_argument("--label", required=True, help="the run's name, as the table should give it")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    arguments = parser.parse_args()

    configs, runs = split_pairs(arguments.pairs, "results_table")
    text = arguments.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {arguments.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    arguments.readme.write_text(head + table(configs, runs, arguments.label) + tail)
    print(f"results_table: wrote {arguments.readme} from {', '.join(map(str, runs))}")


if __name__ == "__main__":
    main()
