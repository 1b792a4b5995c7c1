#!/usr/bin/env python3
# Closed loop on transistors

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
F_REF = 62.5e6
T_REF = 1.0 / F_REF
PHASE_ERROR = 300e-12
CYCLES = 140
HELD = 64
PRESET_GEAR = 3
STEPS_PER_DCO_CYCLE = 50
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GCMEASURE = ROOT / "build/cmake/measure/gcmeasure"
COSIM = ROOT / "benches/cosim/gc_logic_cosim.spice"


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def run_ngspice(deck_path, log_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=open(log_path, "w"),
                            stderr=subprocess.STDOUT, cwd=deck_path.parent)
    log = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|mismatched", log, re.M):
        fail(f"ngspice failed on {deck_path.name}, see {log_path}")


def measure(command, *arguments):
    result = subprocess.run([str(GCMEASURE), command, *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"gcmeasure {command} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Corner:
    def __init__(self):
        self.directory = Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.ndiv = int(env("SIGNOFF_NDIV"))
        self.name = env("SIGNOFF_CORNER")
        if not 13 <= self.ndiv <= 19:
            fail(f"ndiv {self.ndiv} is outside 13 to 19")
        self.target = self.ndiv * F_REF
        self.msel = 1 if self.ndiv >= 16 else 0
        self.swallow = self.ndiv - 4 * (4 if self.msel else 3)


# Deck pieces

def deck_head(corner, title):
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {KIT_CELLS}
.include {ROOT}/spice/pll_top.spice

* supply through the package
Vsupply vsupply 0 {corner.vdd}
Rpackage vsupply vdd_bond 1
Lbond vdd_bond vdd 1n
"""


def static_driver(name, net, level, corner):
    # Tie a static code pin through a kit tie cell, as the logic's constant outputs would be.
    pin = "HI" if level else "LO"
    other = f"{net}_unused"
    tie = f"{net} {other}" if level else f"{other} {net}"
    return f"Xtie_{name} 0 0 vdd vdd {tie} sky130_fd_sc_hd__conb_1\n"


def ring_start(corner, vctrl=None):
    # Hold two ring nodes apart in the operating point, so the ring starts at once.
    line = f".ic v(xpll.xdco.node0)=0 v(xpll.xdco.node1)={corner.vdd}"
    if vctrl is not None:
        line += f" v(xpll.xdco.vctrl)={vctrl:.5f}"
    return line + "\n"


def pll_instance():
    return ("Xpll ref out early fb clk_ref band0 band1 band2 band3 band4 band5\n"
            "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7\n"
            "+ prop_w0 prop_w1 prop_up msel s0 s1 en vdd 0 pll_top\n"
            "Cload out 0 50f\n")


def control(corner, stop, vectors, data_name, step):
    return f"""
.save {' '.join(vectors)}
.options method=trap xtrtol=7
.tran {step:.4g} {stop:.6g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data_name} {' '.join(vectors)}
.endc
.end
"""


# Operating point of the oscillator at fixed codes

def dco_frequency(corner, band, fine, tag):
    deck = deck_head(corner, f"oscillator at band {band} code {fine}")
    deck += "Vref ref 0 0\n"
    for k, level in enumerate(bits(band, 6)):
        deck += static_driver(f"band{k}", f"band{k}", level, corner)
    for k, level in enumerate(bits(fine, 8)):
        deck += static_driver(f"fine{k}", f"fine{k}", level, corner)
    deck += ring_start(corner)
    for name, level in (("prop_w0", 0), ("prop_w1", 1), ("prop_up", 0), ("en", 1),
                        ("msel", corner.msel), ("s0", corner.swallow & 1), ("s1", corner.swallow >> 1)):
        deck += static_driver(name, name, level, corner)
    deck += pll_instance()
    stop = 25e-9
    step = 1.0 / (corner.target * 1.5 * STEPS_PER_DCO_CYCLE)
    deck += control(corner, stop, ["v(out)", "v(xpll.xdco.vctrl)"], f"{tag}.dat", step)
    path = corner.directory / f"{tag}.sp"
    path.write_text(deck)
    run_ngspice(path, corner.directory / f"{tag}.log")
    figures = measure("freq", corner.directory / f"{tag}.dat", "--col", 0,
                      "--threshold", corner.vdd / 2, "--from", 8e-9)
    vctrl = last_value(corner.directory / f"{tag}.dat", 1)
    return figures["freq_mhz"] * 1e6, vctrl


def last_value(path, column):
    # Read the final sample of one vector from a single-scale wrdata file.
    last = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and re.match(r"^[-+0-9.eE]+$", fields[0]):
                last = fields
    if last is None:
        fail(f"{path} holds no samples")
    return float(last[1 + column])


def choose_presets(corner):
    print(f"loop: choosing band and code for {corner.target / 1e6:.1f} MHz at {corner.name}", flush=True)
    low, high = 0, 63
    cache = {}

    def at(band, fine):
        if (band, fine) not in cache:
            cache[(band, fine)] = dco_frequency(corner, band, fine, f"dco_b{band}_f{fine}")
            print(f"loop:   band {band:2d} code {fine:3d}: {cache[(band, fine)][0] / 1e6:8.2f} MHz", flush=True)
        return cache[(band, fine)]

    # Find the band whose middle code lies nearest the target
    if at(0, 128)[0] > corner.target or at(63, 128)[0] < corner.target:
        nearest = 0 if at(0, 128)[0] > corner.target else 63
        low = high = nearest
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, 128)[0] <= corner.target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(at(b, 128)[0] - corner.target))

    # Find the code nearest the target within that band by secant steps
    codes = [0, 255]
    frequencies = [at(band, 0)[0], at(band, 255)[0]]
    if not frequencies[0] <= corner.target <= frequencies[1]:
        fail(f"band {band} spans {frequencies[0] / 1e6:.1f} to {frequencies[1] / 1e6:.1f} MHz "
             f"and misses {corner.target / 1e6:.1f} MHz")
    fine = 128
    for _ in range(4):
        f_here = at(band, fine)[0]
        slope = (frequencies[1] - frequencies[0]) / 255.0
        step = round((corner.target - f_here) / slope)
        if step == 0:
            break
        fine = max(0, min(255, fine + step))
    candidates = [c for c in (fine - 1, fine, fine + 1) if 0 <= c <= 255]
    fine = min(candidates, key=lambda c: abs(at(band, c)[0] - corner.target))
    frequency, vctrl = at(band, fine)
    print(f"loop: preset band {band}, code {fine}: {frequency / 1e6:.2f} MHz, vctrl {vctrl:.4f} V", flush=True)
    return band, fine, vctrl, frequency


# Closed-loop deck

def reference_source(pulses, corner, stop):
    # Build the reference as a PWL of (rise, fall) pulses with 150 ps edges.
    edge = 150e-12
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise, 0.0), (rise + edge, corner.vdd), (fall, corner.vdd), (fall + edge, 0.0)]
    points.append((stop, 0.0))
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"Vref ref_source 0 PWL({body})\nRref ref_source ref 50\nCw_ref ref 0 300f\n"


# Start-up burst: reset, then preset loaded on the third and fourth reference edges
BURST = [(1.0e-9, 2.0e-9), (3.0e-9, 4.0e-9), (5.0e-9, 6.0e-9), (7.0e-9, 8.0e-9)]
RESET_RELEASE = 0.5e-9
PRESET_END = 8.5e-9


def logic_inputs(corner, band, fine, integral):
    lines = ["* logic pins held by the bench"]
    high = corner.vdd

    def level(name, value):
        lines.append(f"V{name} {name} 0 {high if value else 0}")

    lines.append(f"Vrst_n rst_n 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.3e} {high})")
    level("en_logic", 1)
    for k, value in enumerate(bits(corner.ndiv, 5)):
        level(f"ndiv{k}", value)
    for k, value in enumerate(bits(band, 6)):
        level(f"preset_band{k}", value)
    for k, value in enumerate(bits(fine, 8)):
        level(f"preset_fine{k}", value)
    for k, value in enumerate(bits(integral, 18)):
        level(f"preset_integral{k}", value)
    for k, value in enumerate(bits(PRESET_GEAR, 3)):
        level(f"preset_gear{k}", value)
    lines.append(f"Vpreset_load preset_load 0 PWL(0 {high} {PRESET_END:.3e} {high} {PRESET_END + 1e-10:.3e} 0)")
    return "\n".join(lines) + "\n"


def logic_instance():
    ports = (["clk_ref", "rst_n", "en_logic", "early", "fb"] + [f"ndiv{k}" for k in range(5)]
             + ["preset_load"] + [f"preset_band{k}" for k in range(6)] + [f"preset_fine{k}" for k in range(8)]
             + [f"preset_integral{k}" for k in range(18)] + [f"preset_gear{k}" for k in range(3)]
             + [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(8)]
             + ["prop_w0", "prop_w1", "prop_up", "msel", "s0", "s1", "locked", "cal_fail", "range_limit",
                "vdd", "0"])
    lines, line = [], "Xlogic"
    for port in ports:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " gc_logic_xs")
    return "\n".join(lines) + "\n"


def loop_deck(corner, band, fine, vctrl, pulses, stop, tag, vectors, extra=""):
    deck = deck_head(corner, f"closed loop at {corner.name}")
    deck += COSIM.read_text().replace("$ROOT", str(ROOT)) + "\n"
    deck += reference_source(pulses, corner, stop)
    deck += logic_inputs(corner, band, fine, fine << 10)
    deck += logic_instance()
    deck += static_driver("en", "en", 1, corner)
    deck += pll_instance()
    deck += ring_start(corner, vctrl)
    deck += extra
    step = 1.0 / (corner.target * STEPS_PER_DCO_CYCLE)
    deck += control(corner, stop, vectors, f"{tag}.dat", step)
    path = corner.directory / f"{tag}.sp"
    path.write_text(deck)
    return path


def feedback_edge(corner, band, fine, vctrl):
    # Run the loop through its start-up burst alone to find where the feedback edges fall.
    stop = PRESET_END + 2.5 * T_REF
    path = loop_deck(corner, band, fine, vctrl, BURST, stop, "loop_prerun", ["v(fb)"])
    run_ngspice(path, corner.directory / "loop_prerun.log")
    figures = measure("edges", corner.directory / "loop_prerun.dat", "--col", 0,
                      "--threshold", corner.vdd / 2, "--from", PRESET_END + T_REF)
    return figures["first_rise_s"]


def main():
    corner = Corner()
    started = time.time()
    if not GCMEASURE.exists():
        fail(f"{GCMEASURE} is missing; run make tools")

    band, fine, vctrl, frequency = choose_presets(corner)
    fb_edge = feedback_edge(corner, band, fine, vctrl)

    # Start the regular reference 300 ps after a feedback edge, so the loop sees a phase error
    start = fb_edge + PHASE_ERROR
    pulses = BURST + [(start + k * T_REF, start + (k + 0.5) * T_REF) for k in range(CYCLES)]
    stop = start + CYCLES * T_REF
    vectors = ["v(out)", "v(clk_ref)", "v(early)", "v(locked)", "i(Vsupply)", "v(fb)"]
    path = loop_deck(corner, band, fine, vctrl, pulses, stop, "loop", vectors)
    print(f"loop: running {CYCLES} reference cycles on transistors at {corner.name} "
          f"(band {band}, code {fine}, gear Kp = 2, 300 ps phase error)", flush=True)
    usage_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(path, corner.directory / "loop.log")
    usage_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage_after.ru_utime + usage_after.ru_stime) - (usage_before.ru_utime + usage_before.ru_stime)

    data = corner.directory / "loop.dat"
    held_from = stop - HELD * T_REF
    window = ["--from", held_from, "--to", stop]
    half = corner.vdd / 2
    counts = measure("count", data, "--ref-col", 1, "--col", 0, "--threshold", half, *window)
    decisions = measure("runs", data, "--clock-col", 1, "--col", 2, "--threshold", half, *window)
    lock_flag = measure("runs", data, "--clock-col", 1, "--col", 3, "--threshold", half, *window)
    lock_rise = measure("edges", data, "--col", 3, "--threshold", half, "--from", start)

    right_count = counts["count_min"] == corner.ndiv and counts["count_max"] == corner.ndiv
    quiet = decisions["longest_run"] <= 6
    held = lock_flag["ones"] == lock_flag["samples"]
    locked = int(right_count and quiet and held)

    print(f"count_min = {counts['count_min']:.0f}")
    print(f"count_max = {counts['count_max']:.0f}")
    print(f"longest_run = {decisions['longest_run']:.0f}")
    if "first_rise_s" in lock_rise:
        print(f"lock_cycle = {(lock_rise['first_rise_s'] - start) / T_REF:.1f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"locked = {locked}")
    if locked:
        dj = measure("dj", data, "--col", 0, "--threshold", half, *window)
        spur = measure("spur", data, "--col", 0, "--fref", F_REF, *window)
        duty = measure("duty", data, "--col", 0, "--threshold", half, *window)
        power = measure("power", data, "--col", 4, "--vdd", corner.vdd, *window)
        print(f"dj_pp_ps = {dj['dj_pp_ps']:.3f}")
        print(f"ref_spur_dbc = {spur['ref_spur_dbc']:.2f}")
        print(f"duty_pct = {duty['duty_min_pct']:.2f}")
        print(f"duty_pct = {duty['duty_max_pct']:.2f}")
        print(f"power_mw = {power['power_mw']:.3f}")
    print(f"loop: done in {(time.time() - started) / 60:.1f} minutes of wall time", flush=True)


if __name__ == "__main__":
    main()
