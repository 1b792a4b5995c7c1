#!/usr/bin/env python3
"""Table of each bench's CPU minutes at each corner, from a sign-off run's folders

A command bench prints cpu_minutes = N, its simulators' and its own CPU time, into its
command.log. A deck bench's deck ends with ngspice's rusage time, whose "Total analysis time"
is the CPU time of its analyses (without the reading of the netlist). The planted faults' runs
lie under each configuration's faults folder and are listed by fault. A run that left no figure
is listed as such, and the script then exits 1.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

COMMAND = re.compile(r"(?m)^cpu_minutes = ([0-9.]+)\s*$")
DECK = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def runs(top):
    """(configuration, fault, bench, corner, folder) for every bench run under a sign-off folder"""
    for spec in sorted(top.glob("*/spec")) + sorted(top.glob("*/faults/*/**/spec")):
        relative = spec.relative_to(top).parts
        config = relative[0]
        fault = relative[2] if len(relative) > 2 and relative[1] == "faults" else ""
        for corner in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            yield config, fault, corner.parent.name, corner.name, corner


def minutes(folder):
    """CPU minutes of one run, or None where it left no figure"""
    command = folder / "command.log"
    if command.is_file():
        found = COMMAND.findall(command.read_text(errors="replace"))
        return float(found[-1]) if found else None
    seconds = [float(value) for log in sorted(folder.glob("*.log"))
               for value in DECK.findall(log.read_text(errors="replace"))]
    return sum(seconds) / 60.0 if seconds else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff")
    parser.add_argument("--total", type=float, help="make check's whole CPU minutes, for the remainder")
    arguments = parser.parse_args()

    table = defaultdict(dict)
    corners = []
    for config, fault, bench, corner, folder in runs(arguments.folder):
        row = (config, fault, bench)
        table[row][corner] = minutes(folder)
        if corner not in corners:
            corners.append(corner)
    if not table:
        print(f"cpu_table: no bench runs under {arguments.folder}", file=sys.stderr)
        return 1

    width = max(len(" ".join(filter(None, (config, f"fault {fault}" if fault else "", bench))))
                for config, fault, bench in table)
    print(f"{'bench':<{width}} " + " ".join(f"{corner:>8}" for corner in corners) + f" {'all':>8}")
    missing, grand = [], 0.0
    for (config, fault, bench), cells in sorted(table.items(), key=lambda item: (item[0][1] != "", item[0])):
        name = " ".join(filter(None, (config, f"fault {fault}" if fault else "", bench)))
        known = [value for value in cells.values() if value is not None]
        row_total = sum(known)
        grand += row_total
        text = []
        for corner in corners:
            if corner not in cells:
                text.append(f"{'':>8}")
            elif cells[corner] is None:
                text.append(f"{'none':>8}")
                missing.append(f"{name} at {corner}")
            else:
                text.append(f"{cells[corner]:8.1f}")
        print(f"{name:<{width}} " + " ".join(text) + f" {row_total:8.1f}")
    print(f"{'benches in all':<{width}} " + " " * (9 * len(corners)) + f"{grand:8.1f}")
    if arguments.total is not None:
        print(f"{'outside the benches':<{width}} " + " " * (9 * len(corners)) + f"{arguments.total - grand:8.1f}"
              "  (builds, unit tests, logic benches outside sign-off, and sign-off's own checks)")
    if missing:
        print("cpu_table: no CPU figure from " + "; ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
