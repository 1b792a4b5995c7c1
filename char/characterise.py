#!/usr/bin/env python3
"""Device characterisation tables"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LENGTHS_UM = [0.15, 0.3, 0.5, 1.0]
INVERTER_LENGTHS_UM = [0.15, 0.3]
LOADS_FF = [2, 5, 10, 20, 50, 100]
DEVICE_WIDTH_UM = 2.0
INVERTER_WN_UM = 1.0
INVERTER_WP_UM = 2.0
DIFFUSION_UM = 0.29
VDD = 1.8
VDS = 0.9
VGS_STEP = 0.02
VGS_POINTS = 91
AC_FREQUENCY = 1e6
HALF_PERIOD_NS = 3.0


def fail(message):
    print(f"char: error: {message}", file=sys.stderr)
    sys.exit(1)


def junctions(width):
    return (f"ad={width * DIFFUSION_UM:.4g} as={width * DIFFUSION_UM:.4g} "
            f"pd={2 * (width + DIFFUSION_UM):.4g} ps={2 * (width + DIFFUSION_UM):.4g}")


def library_line(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    library = pathlib.Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        fail(f"kit library not found: {library}")
    return f".lib {library} {corner}"


def tag(length):
    return f"l{length:g}".replace(".", "p")


def gmid_deck(device, corner, temperature):
    # Bias every length from shared gate and drain nodes through 0 V sense sources
    sign = 1 if device == "nfet" else -1
    lines = [f"{device} gm/ID sweep", library_line(corner), f".temp {temperature}",
             f"vdrain drain 0 {sign * VDS}",
             f"vgate gate 0 dc 0 ac 1"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [
            f"vsense_g{index} gate g{index} 0",
            f"vsense_d{index} drain d{index} 0",
            f"xm{index} d{index} g{index} 0 0 sky130_fd_pr__{device}_01v8 "
            f"w={DEVICE_WIDTH_UM} l={length} nf=1 {junctions(DEVICE_WIDTH_UM)}",
        ]
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for point in range(VGS_POINTS):
        vgs = point * VGS_STEP
        lines += [f"alter vgate dc = {sign * vgs:.4f}",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        for index in range(len(LENGTHS_UM)):
            instance = f"@m.xm{index}.msky130_fd_pr__{device}_01v8"
            lines += [
                f"let id{index} = abs({instance}[id])",
                f"let gm{index} = {instance}[gm]",
                f"let gds{index} = {instance}[gds]",
                f"let cgg{index} = abs(imag(i(vsense_g{index}))) / (2 * pi * {AC_FREQUENCY:g})",
                f"echo row {index} {vgs:.4f} $&id{index} $&gm{index} $&gds{index} $&cgg{index}",
            ]
        lines.append("destroy all")
    lines += ["echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter(name, input_net, output_net, length):
    return [
        f"x{name}n {output_net} {input_net} 0 0 sky130_fd_pr__nfet_01v8 "
        f"w={INVERTER_WN_UM} l={length} nf=1 {junctions(INVERTER_WN_UM)}",
        f"x{name}p {output_net} {input_net} vdd vdd sky130_fd_pr__pfet_01v8 "
        f"w={INVERTER_WP_UM} l={length} nf=1 {junctions(INVERTER_WP_UM)}",
    ]


def inverter_deck(length, corner, temperature):
    # Shape the source edge with one stage, drive each load through a like inverter
    half = HALF_PERIOD_NS
    lines = [f"inverter delay L={length}", library_line(corner), f".temp {temperature}",
             f"vsupply vdd 0 {VDD}",
             f"vsource src 0 pwl(0 0 {half}n 0 {half + 0.05}n {VDD} {2 * half}n {VDD} "
             f"{2 * half + 0.05}n 0 {3 * half}n 0 {3 * half + 0.05}n {VDD})"]
    for index, load in enumerate(LOADS_FF):
        lines += inverter(f"shape{index}", "src", f"a{index}", length)
        lines += inverter(f"drive{index}", f"a{index}", f"b{index}", length)
        lines += [f"vsense{index} b{index} in{index} 0"]
        lines += inverter(f"dut{index}", f"in{index}", f"out{index}", length)
        lines += [f"cload{index} out{index} 0 {load}f"]
    stop = 4 * half
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran 1p {stop}n"]
    mid = VDD / 2
    low = 0.1 * VDD
    high = 0.9 * VDD
    for index in range(len(LOADS_FF)):
        lines += [
            f"meas tran tfall{index} trig v(in{index}) val={mid} rise=1 targ v(out{index}) val={mid} fall=1",
            f"meas tran trise{index} trig v(in{index}) val={mid} fall=1 targ v(out{index}) val={mid} rise=1",
            f"meas tran sfall{index} trig v(out{index}) val={high} fall=1 targ v(out{index}) val={low} fall=1",
            f"meas tran srise{index} trig v(out{index}) val={low} rise=1 targ v(out{index}) val={high} rise=1",
            f"meas tran qrise{index} integ i(vsense{index}) from={half - 0.5}n to={2 * half - 0.5}n",
            f"meas tran qfall{index} integ i(vsense{index}) from={2 * half - 0.5}n to={3 * half - 0.5}n",
            f"echo row {index} $&tfall{index} $&trise{index} $&sfall{index} $&srise{index} "
            f"$&qrise{index} $&qfall{index}",
        ]
    lines += ["echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(path):
    # Fail on any error or failed measure, and on a run that stops early
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True,
                            cwd=path.parent)
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} on {path} (see {log})")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed" in lowered or "no such vector" in lowered:
            fail(f"ngspice reported '{line.strip()}' on {path} (see {log})")
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("row ")]
    if "done" not in result.stdout.split():
        fail(f"ngspice did not finish {path} (see {log})")
    return rows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        fail(f"unparsed value '{text}' from {path}")
    if not math.isfinite(value):
        fail(f"non-finite value '{text}' from {path}")
    return value


def write_gmid(device, rows, deck, output):
    # Split rows by length and derive the per-width figures
    expected = VGS_POINTS * len(LENGTHS_UM)
    if len(rows) != expected:
        fail(f"{deck}: {len(rows)} rows, expected {expected}")
    for index, length in enumerate(LENGTHS_UM):
        path = output / f"gmid_{device}_01v8_{tag(length)}.csv"
        with path.open("w") as table:
            table.write("vgs,id_per_w,gm_id,ft,gds,gm_gds\n")
            for row in rows:
                if int(row[0]) != index:
                    continue
                vgs, current, gm, gds, cgg = (number(value, deck) for value in row[1:])
                if current <= 0 or cgg <= 0 or gds <= 0:
                    fail(f"{deck}: non-positive id, cgg or gds at L={length} vgs={vgs}")
                table.write(f"{vgs:.3f},{current / DEVICE_WIDTH_UM:.5e},{gm / current:.5e},"
                            f"{gm / (2 * math.pi * cgg):.5e},{gds / DEVICE_WIDTH_UM:.5e},"
                            f"{gm / gds:.5e}\n")
        print(f"char: wrote {path}", flush=True)


def write_inverter(length, rows, deck, output):
    # Average both edges, and take the input charge of each edge as C times VDD
    if len(rows) != len(LOADS_FF):
        fail(f"{deck}: {len(rows)} rows, expected {len(LOADS_FF)}")
    path = output / f"inverter_{tag(length)}.csv"
    gate_width = INVERTER_WN_UM + INVERTER_WP_UM
    capacitances = []
    with path.open("w") as table:
        table.write("cload_ff,tpd_ps,tphl_ps,tplh_ps,slew_fall_ps,slew_rise_ps\n")
        for row in rows:
            index = int(row[0])
            fall, rise, slew_fall, slew_rise, charge_rise, charge_fall = (
                number(value, deck) for value in row[1:])
            if min(fall, rise, slew_fall, slew_rise) <= 0:
                fail(f"{deck}: non-positive delay or slew at {LOADS_FF[index]} fF")
            capacitances.append((abs(charge_rise) + abs(charge_fall)) / 2 / VDD)
            table.write(f"{LOADS_FF[index]},{(fall + rise) / 2 * 1e12:.2f},{fall * 1e12:.2f},"
                        f"{rise * 1e12:.2f},{slew_fall * 1e12:.2f},{slew_rise * 1e12:.2f}\n")
    print(f"char: wrote {path}", flush=True)
    return sum(capacitances) / len(capacitances) / gate_width


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--output", default=str(ROOT / "build/char"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    output = pathlib.Path(arguments.output)
    work = output / "work"
    work.mkdir(parents=True, exist_ok=True)

    # Read decks as the sign-off simulator does, so multi-finger devices scale alike
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    # Write the decks
    decks = {}
    for device in ("nfet", "pfet"):
        path = work / f"gmid_{device}.sp"
        path.write_text(gmid_deck(device, arguments.corner, arguments.temp))
        decks[("gmid", device)] = path
    for length in INVERTER_LENGTHS_UM:
        path = work / f"inverter_{tag(length)}.sp"
        path.write_text(inverter_deck(length, arguments.corner, arguments.temp))
        decks[("inverter", length)] = path

    # Run two decks at a time
    print(f"char: {len(decks)} decks at {arguments.corner}, {arguments.temp:g} C, "
          f"{arguments.jobs} at a time")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_deck, path): key for key, path in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            print(f"char: ran {decks[key].name}", flush=True)

    # Write the tables
    for device in ("nfet", "pfet"):
        write_gmid(device, results[("gmid", device)], decks[("gmid", device)], output)
    summary = output / "inverter_cin.csv"
    with summary.open("w") as table:
        table.write("l_um,wn_um,wp_um,cin_per_um_ff\n")
        for length in INVERTER_LENGTHS_UM:
            cin = write_inverter(length, results[("inverter", length)],
                                 decks[("inverter", length)], output)
            table.write(f"{length:g},{INVERTER_WN_UM:g},{INVERTER_WP_UM:g},{cin * 1e15:.4f}\n")
            print(f"char: cin_per_um_ff_{tag(length)} = {cin * 1e15:.4f}")
    print(f"char: wrote {summary}", flush=True)

    # Describe the tables beside them
    notes = output / "README.txt"
    notes.write_text(
        f"Device tables at {arguments.corner}, {arguments.temp:g} C, written by char/characterise.py.\n"
        f"gmid_*: W = {DEVICE_WIDTH_UM:g} um, nf = 1, |VDS| = {VDS:g} V, source and bulk tied.\n"
        "  vgs (V, magnitude), id_per_w (A/um), gm_id (1/V), ft (Hz, gm / (2 pi Cgg),\n"
        f"  Cgg from the gate current at {AC_FREQUENCY:g} Hz, overlap included), gds (S/um), gm_gds.\n"
        f"inverter_*: Wn = {INVERTER_WN_UM:g} um, Wp = {INVERTER_WP_UM:g} um, driven by a like inverter.\n"
        "  tpd is the mean of tphl and tplh at 50 %, slews are 10 to 90 %, all in ps.\n"
        "inverter_cin.csv: switching input capacitance per um of gate width (Wn + Wp), fF/um,\n"
        "  from the gate charge of one input edge over VDD, averaged over edges and loads.\n")
    print(f"char: wrote {notes}", flush=True)


if __name__ == "__main__":
    main()
