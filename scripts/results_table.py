#!/usr/bin/env python3
# README results table from a sign-off run

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results: written by scripts/results_table.py from a sign-off run; do not edit by hand -->"
END = "<!-- results end -->"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# Table rows: label, bench, figure, number format, unit, limit
ROWS = [
    ("Lowest frequency, band 0 at code 0", "dco_tune", "f_low_mhz", "{:.1f}", " MHz", "≤ 812.5 MHz"),
    ("Highest frequency, band 63 at code 255", "dco_tune", "f_high_mhz", "{:.1f}", " MHz", "≥ 1187.5 MHz"),
    ("Least band overlap, share of the fine range", "dco_tune", "overlap_frac", "{:.3f}", "", "≥ 0.25"),
    ("Largest band step", "dco_tune", "band_step_max_pct", "{:.2f}", " %", "≤ 5 % (plan)"),
    ("Fine step K_lsb/f at the middle band", "dco_tune", "k_lsb_rel", "{:.2e}", "", "3.1e-4 (plan)"),
    ("DCO supply current at the middle band", "dco_tune", "idd_ma", "{:.2f}", " mA", ""),
    ("Output duty under mismatch, 12 samples", "buffer", "duty_pct", "{:.1f}", " %", "45 to 55 %"),
    ("Divider counts N = 13 to 19 at 1.1× the top frequency", "divider", "count_ok", "{:.0f}", "", "1"),
    ("Bias starts from slow and fast supply ramps", "bias_startup", "started", "{:.0f}", "", "1"),
    ("Closed loop: `locked` (bench criterion)", "loop", "locked", "{:.0f}", "", "1"),
    ("Closed loop: reference cycle at which `locked` rose", "loop", "lock_cycle", "{:.0f}", "", ""),
    ("Closed loop: longest run of equal decisions, held window", "loop", "longest_run", "{:.0f}", "", "≤ 6"),
    ("Closed loop: phase drift of `fb` across the held window", "loop", "phase_drift_ps", "{:.1f}", " ps", "≤ 25 ps"),
    ("Limit-cycle deterministic jitter", "loop", "dj_pp_ps", "{:.1f}", " ps", "≤ 25 ps"),
    ("Reference spur", "loop", "ref_spur_dbc", "{:.1f}", " dBc", "≤ -35 dBc"),
    ("Output duty in lock", "loop", "duty_pct", "{:.1f}", " %", "45 to 55 %"),
    ("Power in lock", "loop", "power_mw", "{:.2f}", " mW", "≤ 14 mW (tt)"),
    ("Closed loop: CPU minutes of the corner's command", "loop", "cpu_minutes", "{:.1f}", "", "30"),
]


def figures_of(run, bench, corner):
    # Collect every printed figure of one bench at one corner, over its samples too.
    values = {}
    folders = [folder for folder in (run / "spec" / bench).glob(f"{corner}*")
               if folder.name == corner or folder.name.startswith(f"{corner}_sample_")]
    for folder in folders:
        for log in folder.glob("*.log"):
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def cell(values, number, unit):
    if not values:
        return "not printed"
    low, high = number.format(min(values)), number.format(max(values))
    return f"{low}{unit}" if low == high else f"{low} to {high}{unit}"


def table(run, label):
    lines = ["| Figure | tt | ss | ff | Limit |", "|---|---|---|---|---|"]
    for title, bench, name, number, unit, limit in ROWS:
        cells = [cell(figures_of(run, bench, corner).get(name, []), number, unit) for corner in CORNERS]
        lines.append(f"| {title} | {' | '.join(cells)} | {limit} |")
    return "\n".join([BEGIN, "", f"Run: {label}.", ""] + lines + ["", END])


def main():
    parser = argparse.ArgumentParser(description="Write the README results table from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/gatherclock")
    parser.add_argument("--label", required=True, help="the run's name, as the table should give it")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    arguments = parser.parse_args()

    if not (arguments.run / "spec").is_dir():
        sys.exit(f"results_table: {arguments.run} holds no spec folder")
    text = arguments.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {arguments.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    arguments.readme.write_text(head + table(arguments.run, arguments.label) + tail)
    print(f"results_table: wrote {arguments.readme} from {arguments.run}")


if __name__ == "__main__":
    main()
