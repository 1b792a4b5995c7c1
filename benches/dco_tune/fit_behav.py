#!/usr/bin/env python3
"""Behavioural DCO fit"""

import argparse
import csv
import pathlib
import sys


def read_table(folder):
    """Frequency table of one dco_tune run"""
    table = {}
    with open(folder / "dco_table.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            table[int(row["band"]), int(row["code"])] = float(row["f_mhz"]) * 1e6
    return table


def read_figures(folder):
    """Printed figures of one dco_tune run"""
    with open(folder / "dco_figures.csv", newline="") as handle:
        return {row["name"]: float(row["value"]) for row in csv.DictReader(handle)}


def fit(table, figures, band):
    """Parameters of dco_behav for one band"""
    k_lsb = (table[band, 255] - table[band, 0]) / 255.0
    cap_step = (table[63, 128] / table[0, 128] - 1.0) / 63.0
    return {"f128": table[band, 128], "k_lsb": k_lsb, "tau": figures["tau_ns"] * 1e-9,
            "band_fit": band, "cap_step": cap_step}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="run folder of dco_tune (holds dco_table.csv)")
    parser.add_argument("--band", type=int, default=32)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    # read and fit
    try:
        values = fit(read_table(arguments.folder), read_figures(arguments.folder), arguments.band)
    except (OSError, KeyError, ValueError) as error:
        print(f"fit_behav: {error}", file=sys.stderr)
        return 1

    # print the subcircuit parameter line
    print(f"* Fitted to dco_tune at {arguments.corner}, band {arguments.band}")
    print(f"+ f128={values['f128']:.6g} k_lsb={values['k_lsb']:.5g} tau={values['tau']:.3g} "
          f"band_fit={values['band_fit']} cap_step={values['cap_step']:.4g} edge=40e-12 drive=200")
    return 0


if __name__ == "__main__":
    sys.exit(main())
