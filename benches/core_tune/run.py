#!/usr/bin/env python3
"""Drawn DCO core tuning bench"""

import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_tune"))
import dcobench  # noqa: E402

ROOT = dcobench.ROOT
BIAS = ROOT / "spice/bias.spice"
SCHEMATIC = ROOT / "spice/dco_core.spice"

# The two ends of the range: the top band at code 255 and the bottom band at code 0
ENDS = {"high": (63, 255), "low": (0, 0)}


def deck(settings, core, tag):
    """One deck that runs both ends on one netlist of the core, with the bias schematic beside it"""
    folder = settings["folder"]
    netlist = folder / f"cells_{tag}.spice"
    netlist.write_text(f"* {tag} core and the bias schematic\n.include {core}\n.include {BIAS}\n")
    points = [dcobench.point(settings, band, code, f"{tag}_{end}") for end, (band, code) in ENDS.items()]
    path = folder / f"core_{tag}.sp"
    dcobench.write_deck(path, f"DCO core ends, {tag} netlist", settings | {"netlist": netlist}, points, probes="v(ck1)")
    return path, points


def main():
    settings = dcobench.environment()
    corner = settings["corner"]
    started = time.time()
    print(f"core_tune {corner}: top and bottom bands on the extracted core, and the same deck run here on "
          f"{SCHEMATIC.relative_to(ROOT)} for the ratios", flush=True)

    # simulate the extracted and schematic cores side by side
    # The schematic's first line is its title, which an included file would read as an element.
    schematic = settings["folder"] / "dco_core_schematic.spice"
    schematic.write_text("* " + SCHEMATIC.read_text())
    runs = {tag: deck(settings, core, tag) for tag, core in (("extracted", settings["netlist"]), ("schematic", schematic))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(dcobench.run_deck, [path for path, _ in runs.values()]))
    print(f"core_tune {corner}: simulated in {time.time() - started:.0f} s", flush=True)

    # measure both ends
    frequency = {(tag, entry["tag"].split("_")[-1]): dcobench.frequency_mhz(entry)
                 for tag, (_, points) in runs.items() for entry in points}
    figures = {
        "f_high_mhz": frequency["extracted", "high"],
        "f_low_mhz": frequency["extracted", "low"],
        "f_high_schematic_mhz": frequency["schematic", "high"],
        "f_low_schematic_mhz": frequency["schematic", "low"],
        "ratio_high": frequency["extracted", "high"] / frequency["schematic", "high"],
        "ratio_low": frequency["extracted", "low"] / frequency["schematic", "low"],
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60.0
    for name, value in figures.items():
        if value != value:
            raise RuntimeError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"core_tune {corner}: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"core_tune: {error}", file=sys.stderr)
        sys.exit(1)
