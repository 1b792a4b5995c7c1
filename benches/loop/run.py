#!/usr/bin/env python3
# Closed loop on transistors

import os
import re
import resource
import subprocess
import sys
import threading
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches/model"))
import blocks  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
PHASE_ERROR = 300e-12
PRESET_GEAR = 3
HELD = 64
# From gear 3 and a 300 ps phase error the model raises locked within 150 to 250 cycles at every
# corner, so a loop that has not locked by cycle 400, 1.6 times the slowest, has failed.
LOCK_LIMIT = 400
# The logic locks on 4 sign changes in 64 decisions, which runs of at most 15 always give
RUN_LIMIT = 15
DRIFT_LIMIT_PS = 25.0
STEPS_PER_DCO_CYCLE = 50
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GCMEASURE = ROOT / "build/cmake/measure/gcmeasure"
COSIM = ROOT / "benches/cosim/gc_logic_cosim.spice"
BEHAVIOURAL = ROOT / "spice/behavioural"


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


# CPU seconds of each ngspice run by its deck's name. Each run's own figure is kept, since the loop
# bench runs its settling run beside the transistor window and the process-wide child times of
# either would hold both.
CPU_SECONDS = {}

# ngspice runs in progress, so that when one of the two runs side by side fails the other is stopped
# rather than waited for; once stopped, no further run starts
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = []


def stop_runs(reason):
    """Kill every ngspice run in progress and refuse new ones, saying why"""
    with RUNNING_LOCK:
        if not STOPPED:
            print(f"loop: stopping the ngspice runs in progress, since {reason}", file=sys.stderr, flush=True)
        STOPPED.append(reason)
        for process in RUNNING:
            process.kill()


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log_file:
        with RUNNING_LOCK:
            if STOPPED:
                fail(f"{deck_path.name} not started, since {STOPPED[0]}")
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log_file,
                                       stderr=subprocess.STDOUT, cwd=deck_path.parent)
            RUNNING.add(process)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with RUNNING_LOCK:
                RUNNING.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[Path(deck_path).name] = usage.ru_utime + usage.ru_stime
    log = Path(log_path).read_text(errors="replace")

    # Icarus cannot step back when ngspice rejects a time point after a logic event. The shim
    # reports each case as an error and the run goes on; they are counted and printed instead.
    reversals = len(re.findall(r"time reversal .* in Icarus Shim VPI", log))
    log = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!$", "", log, flags=re.M)
    if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|mismatched",
                                           log, re.M):
        fail(f"ngspice failed on {deck_path.name}, see {log_path}")
    return reversals


def time_points(log_path):
    """Time points, Newton iterations and load time from the run's rusage report"""
    log = Path(log_path).read_text(errors="replace")
    figures = {}
    for key, pattern in (("accepted", r"Accepted timepoints = (\d+)"), ("rejected", r"Rejected timepoints = (\d+)"),
                         ("iterations", r"Total iterations = (\d+)"),
                         ("load_s", r"Transient load time = ([-+0-9.eE]+)"),
                         ("analysis_s", r"Transient analysis time = ([-+0-9.eE]+)")):
        match = re.search(pattern, log)
        if not match:
            fail(f"{log_path} gives no rusage line for {key}")
        figures[key] = float(match.group(1))
    return figures


def print_lock_counts(counts, phase):
    """The edge counts and the phase figures of a lock criterion's window, as both loop runs print them"""
    print(f"count_min = {counts['count_min']:.0f}")
    print(f"count_max = {counts['count_max']:.0f}")
    print(f"count_total = {counts['count_total']:.0f}")
    print(f"count_periods = {counts['periods']:.0f}")
    print(f"phase_drift_ps = {phase['phase_drift_ps']:.2f}")
    print(f"phase_pp_ps = {phase['phase_pp_ps']:.2f}")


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

Top = namedtuple("Top", "path start")


def deck_head(corner, title, top=None):
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {KIT_CELLS}
.include {top or ROOT / "spice/pll_top.spice"}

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


def start_state(corner, vctrl=None, top=None):
    # Hold two ring nodes apart in the operating point, so the ring starts at once, and set the
    # divider's flops, whose operating point is otherwise metastable. The start is then the
    # same in every deck, which the alignment of the reference to the feedback edge relies on.
    high = f"{corner.vdd}"
    nodes = {"xpll.xdco.node0": "0", "xpll.xdco.node1": high,
             "xpll.xdiv.q1": "0", "xpll.xdiv.q2_b": high, "xpll.xdiv.q3": "0",
             "xpll.xdiv.k0": "0", "xpll.xdiv.k0_b": high, "xpll.xdiv.k1": "0", "xpll.xdiv.k1_b": high}
    if top is not None:
        nodes = top.start
    elif vctrl is not None:
        nodes["xpll.xdco.vctrl"] = f"{vctrl:.5f}"
    return "".join(f".ic v({node})={value}\n" for node, value in nodes.items())


def pll_instance():
    return ("Xpll ref out early fb clk_ref band0 band1 band2 band3 band4 band5\n"
            "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7\n"
            "+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up msel s0 s1 en fast vdd 0 pll_top\n"
            "Cload out 0 50f\n")


def control(corner, stop, vectors, data_name, step, until=(), solver="klu", options=None):
    # Each condition of until, on the saved vectors, stops the run early
    stop_when = "".join(f"stop when {condition}\n" for condition in until)
    options = options or blocks.dcobench.SOLVER_OPTIONS
    return f"""
.save {' '.join(vectors)}
.options {options} xtrtol=7 {solver}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{stop_when}run
rusage all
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
    deck += start_state(corner)
    for name, level in (("prop_w0", 0), ("prop_w1", 0), ("prop_w2", 0), ("prop_w3", 1), ("prop_up", 0),
                        ("en", 1), ("fast", 0), ("msel", corner.msel), ("s0", corner.swallow & 1), ("s1", corner.swallow >> 1)):
        deck += static_driver(name, name, level, corner)
    deck += pll_instance()
    stop = 18e-9
    step = 1.0 / (corner.target * STEPS_PER_DCO_CYCLE)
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


def column_range(path, column, start):
    # Lowest and highest value of one vector from a time on, in a single-scale wrdata file
    low = high = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not re.match(r"^[-+0-9.eE]+$", fields[0]) or float(fields[0]) < start:
                continue
            value = float(fields[1 + column])
            low = value if low is None else min(low, value)
            high = value if high is None else max(high, value)
    if low is None:
        fail(f"{path} holds no samples after {start:.3g} s")
    return low, high


def choose_band(corner):
    print(f"loop: choosing band and code for {corner.target / 1e6:.1f} MHz at {corner.name}", flush=True)
    measured = {}

    def at(band, fine):
        if (band, fine) not in measured:
            measured[(band, fine)] = dco_frequency(corner, band, fine, f"dco_b{band}_f{fine}")
            print(f"loop:   band {band:2d} code {fine:3d}: {measured[(band, fine)][0] / 1e6:8.2f} MHz", flush=True)
        return measured[(band, fine)]

    # Find the band whose middle code lies nearest the target. The period is close to linear in
    # the band's switched capacitance, so the search interpolates the period between the two
    # measured bands that bracket the target and settles in two or three runs.
    low, high = 0, 63
    if at(low, 128)[0] > corner.target or at(high, 128)[0] < corner.target:
        band = low if at(low, 128)[0] > corner.target else high
    else:
        while high - low > 1:
            period_low, period_high = 1.0 / at(low, 128)[0], 1.0 / at(high, 128)[0]
            guess = low + (period_low - 1.0 / corner.target) / (period_low - period_high) * (high - low)
            guess = min(high - 1, max(low + 1, round(guess)))
            if at(guess, 128)[0] <= corner.target:
                low = guess
            else:
                high = guess
            if high - low > 1 and abs(at(guess, 128)[0] - corner.target) < 0.02 * corner.target:
                # Close the bracket on the other side of the guess
                other = guess + 1 if guess == low else guess - 1
                if at(other, 128)[0] <= corner.target:
                    low = max(low, other)
                else:
                    high = min(high, other)
        band = min((low, high), key=lambda b: abs(at(b, 128)[0] - corner.target))

    # Estimate the code from the slope toward the target; the loop deck itself refines it
    centre = at(band, 128)[0]
    end = 255 if corner.target > centre else 0
    end_f = at(band, end)[0]
    slope = (end_f - centre) / (end - 128)
    fine = round(128 + (corner.target - centre) / slope)
    if not 0 <= fine <= 255:
        fail(f"band {band} reaches {end_f / 1e6:.1f} MHz at code {end} "
             f"and misses {corner.target / 1e6:.1f} MHz")
    return band, fine, slope, at(band, 128)[1]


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


# Start-up burst of exactly 14 fast edges: the wrapper's read of CONTROL and its APB writes land
# on edges 4 to 12 and the preset codes appear at the fourteenth, so one more edge would already
# apply a decision.
BURST = [(1.0e-9 + 2.0e-9 * k, 2.0e-9 + 2.0e-9 * k) for k in range(14)]
RESET_RELEASE = 0.5e-9
PRESET_END = 28.5e-9


def logic_inputs(corner, band, fine, integral, gear=PRESET_GEAR):
    lines = ["* logic pins held by the bench"]
    high = corner.vdd

    def level(name, value):
        lines.append(f"V{name} {name} 0 {high if value else 0}")

    # Pulse the reset low, so the logic sees a falling edge on it after time zero
    lines.append(f"Vrst_n rst_n 0 PWL(0 {high} 0.2n {high} 0.25n 0 {RESET_RELEASE:.3e} 0 "
                 f"{RESET_RELEASE + 0.05e-9:.3e} {high})")
    level("en_logic", 1)
    for k, value in enumerate(bits(corner.ndiv, 5)):
        level(f"ndiv{k}", value)
    for k, value in enumerate(bits(band, 6)):
        level(f"preset_band{k}", value)
    for k, value in enumerate(bits(fine, 8)):
        level(f"preset_fine{k}", value)
    for k, value in enumerate(bits(integral, 18)):
        level(f"preset_integral{k}", value)
    for k, value in enumerate(bits(gear, 3)):
        level(f"preset_gear{k}", value)
    lines.append(f"Vpreset_load preset_load 0 PWL(0 {high} {PRESET_END:.3e} {high} {PRESET_END + 1e-10:.3e} 0)")
    return "\n".join(lines) + "\n"


def logic_input_loads():
    # The logic's input buffers on the detector's outputs and fb, as the co-simulation wrapper has them
    lines = ["* logic input buffers"]
    for net in ("clk_ref", "early", "fb"):
        lines.append(f"Xin_{net} {net} 0 0 vdd vdd {net}_buffered sky130_fd_sc_hd__buf_2")
        lines.append(f"Cw_{net}_buffered {net}_buffered 0 2f")
    return "\n".join(lines) + "\n"


def logic_instance():
    ports = (["clk_ref", "rst_n", "en_logic", "early", "fb"] + [f"ndiv{k}" for k in range(5)]
             + ["preset_load"] + [f"preset_band{k}" for k in range(6)] + [f"preset_fine{k}" for k in range(8)]
             + [f"preset_integral{k}" for k in range(18)] + [f"preset_gear{k}" for k in range(3)]
             + [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(8)]
             + [f"prop_w{k}" for k in range(4)]
             + ["prop_up", "msel", "s0", "s1", "locked", "cal_fail", "range_limit", "fast_charge",
                "vdd", "0"])
    lines, line = [], "Xlogic"
    for port in ports:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " gc_logic_xs")
    return "\n".join(lines) + "\n"


def behavioural_top(corner, band, points, cells, lag, kick, delay, duty, preset_hz):
    """pll_top with the behavioural DCO and divider: the band's curve as (code, Hz) points, the
    proportional cells' steps, the code lag, the carry kick, and the divider's delay and duty"""
    curve = ", ".join(f"{code}, {hertz:.9e}" for code, hertz in sorted(points.items()))
    text = (ROOT / "spice/pll_top.spice").read_text()
    core = "+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd vss dco_core"
    divider = "Xdiv ck1 msel s0 s1 fb vdd vss divider"
    if text.count(core) != 1 or text.count(divider + "\n") != 1:
        fail("pll_top no longer has the DCO and divider lines that the behavioural run replaces")
    text = text.replace(core, core.replace("dco_core", "phase band_code dco_behav") + "\n"
                        + f"+ band_fit={band} " + " ".join(f"cell{k}={step:.6e}" for k, step in enumerate(cells))
                        + f" lag={lag:.6e} kick={kick:.6e}")
    text = text.replace(divider + "\n", f"Xdiv ck1 msel s0 s1 fb vdd vss phase divider_behav "
                        f"delay={delay * corner.target:.6f} duty={duty:.6f}\n")
    path = corner.directory / "pll_top_behavioural.spice"
    path.write_text(f"* gatherclock top level with the behavioural DCO and divider, written by benches/loop/run.py\n"
                    f".func dco_band_hz(code) {{pwl(code, {curve})}}\n"
                    f".include {BEHAVIOURAL / 'dco_behav.spice'}\n"
                    f".include {BEHAVIOURAL / 'divider_behav.spice'}\n" + text)
    return Top(path, {"xpll.xdco.freq_ghz": f"{preset_hz * 1e-9:.9f}"})


def loop_deck(corner, band, fine, vctrl, pulses, stop, tag, vectors, extra="", integral=None, gear=PRESET_GEAR,
              top=None, until=()):
    deck = deck_head(corner, f"closed loop at {corner.name}", top.path if top else None)
    deck += COSIM.read_text().replace("$ROOT", str(ROOT)) + "\n"
    deck += reference_source(pulses, corner, stop)
    deck += logic_inputs(corner, band, fine, fine << 10 if integral is None else integral, gear)
    deck += logic_instance()
    deck += static_driver("en", "en", 1, corner)
    # The deck starts from a settled bias, so the filters' switches stay open, and the logic's own
    # fast_charge drives only its buffer
    deck += static_driver("fast", "fast", 0, corner)
    deck += pll_instance()
    deck += start_state(corner, vctrl, top)
    deck += extra
    step = 1.0 / (corner.target * STEPS_PER_DCO_CYCLE)
    # KLU stopped the behavioural divider's start at ff with "timestep too small", where Sparse runs it, so
    # the behavioural decks keep Sparse. They hold no filtered node of the core, and the core's tighter
    # options more than doubled their time, so they keep plain trapezoidal integration.
    if top:
        deck += control(corner, stop, vectors, f"{tag}.dat", step, until, "sparse", "method=trap bypass=0")
    else:
        deck += control(corner, stop, vectors, f"{tag}.dat", step, until, "klu")
    path = corner.directory / f"{tag}.sp"
    path.write_text(deck)
    return path


def prerun(corner, band, fine, vctrl, tag, top=None):
    # Run the loop deck through its start-up burst alone, with the presets held, to find its
    # settled frequency, the mirror node's level, where the feedback edges fall and how late the
    # reference pin follows its source.
    stop = PRESET_END + 3 * T_REF
    vectors = ["v(out)", "v(fb)", "v(ref)"] + ([] if top else ["v(xpll.xdco.vctrl)"])
    path = loop_deck(corner, band, fine, vctrl, BURST, stop, tag, vectors, top=top)
    run_ngspice(path, corner.directory / f"{tag}.log")
    data = corner.directory / f"{tag}.dat"
    half = corner.vdd / 2
    frequency = measure("freq", data, "--col", 0, "--threshold", half, "--from", PRESET_END + 12e-9)["freq_mhz"] * 1e6
    edge = measure("edges", data, "--col", 1, "--threshold", half, "--from", PRESET_END + T_REF)["first_rise_s"]
    last_burst = BURST[-1][0]
    ref_delay = measure("edges", data, "--col", 2, "--threshold", half,
                        "--from", last_burst - 0.1e-9)["first_rise_s"] - last_burst
    print(f"loop:   in the loop deck, band {band} code {fine}: {frequency / 1e6:8.3f} MHz", flush=True)
    return frequency, None if top else last_value(data, 3), edge, ref_delay


def refine_code(corner, band, fine, slope, vctrl):
    # Step the code by secant until the loop deck itself runs within half an LSB of the target.
    tried = {}
    for attempt in range(4):
        frequency, vctrl_here, edge, ref_delay = prerun(corner, band, fine, vctrl, f"prerun_{attempt}")
        tried[fine] = (frequency, vctrl_here, edge, ref_delay)
        step = round((corner.target - frequency) / slope)
        if step == 0 or fine + step in tried:
            break
        fine = max(0, min(255, fine + step))
        vctrl = vctrl_here
    fine = min(tried, key=lambda code: abs(tried[code][0] - corner.target))
    frequency, vctrl, edge, ref_delay = tried[fine]
    print(f"loop: preset band {band}, code {fine}: {frequency / 1e6:.2f} MHz, vctrl {vctrl:.4f} V", flush=True)
    return fine, vctrl, edge, ref_delay


# Run from the presets to a held lock

# The bench counts the reference cycles with locked high, and the run stops a cycle and a half past
# the held cycles, which the figures read from the reference edge after the rise.
LOCK_COUNTER = f"""
* bench's count of the reference cycles with locked high
Block_count 0 locked_cycles I = v(locked) / {{vdd}} / {T_REF:.6e}
Clock_count locked_cycles 0 1
Rlock_count locked_cycles 0 1e12
"""


def settle(corner, band, fine, vctrl, fb_edge, ref_delay, tag, vectors, top=None, offset=0.0):
    """From the presets in gear Kp = 2, with fb 300 ps ahead of the detector's balance point (fb
    offset after the reference pin), until locked has held HELD cycles, falls before that, or
    LOCK_LIMIT cycles pass without a rise. vectors must begin with v(clk_ref), v(early), v(locked)
    and v(fb)."""
    start = fb_edge + PHASE_ERROR - offset - ref_delay
    cycles = LOCK_LIMIT + HELD + 2
    pulses = BURST + [(start + k * T_REF, start + (k + 0.5) * T_REF) for k in range(cycles)]
    stop = start + cycles * T_REF

    # Stop once the outcome is known. A fall of locked after half a held cycle, or no rise by one
    # cycle past the limit, already fails the held figure, and the cycles after it are never read.
    until = [f"v(locked_cycles) > {HELD + 1.5}",
             f"v(locked_cycles) > 0.5 when v(locked) < {corner.vdd / 2:.4g}",
             f"time > {start + (LOCK_LIMIT + 1) * T_REF:.6e} when v(locked_cycles) < 0.5"]
    path = loop_deck(corner, band, fine, vctrl, pulses, stop, tag, vectors + ["v(locked_cycles)"], LOCK_COUNTER,
                     top=top, until=until)
    reversals = run_ngspice(path, corner.directory / f"{tag}.log")
    cpu = CPU_SECONDS[path.name] / 60
    points = time_points(corner.directory / f"{tag}.log")
    print(f"loop: {points['accepted']:.0f} time points accepted and {points['rejected']:.0f} rejected, "
          f"{points['iterations'] / max(points['accepted'], 1):.2f} Newton iterations a point, "
          f"{1e3 * points['analysis_s'] / max(points['accepted'], 1):.2f} ms a point "
          f"({100 * points['load_s'] / max(points['analysis_s'], 1e-9):.0f} % in device loads), "
          f"{reversals} time reversals in the logic", flush=True)

    # The rise of locked and the held cycles after it
    data = corner.directory / f"{tag}.dat"
    half = corner.vdd / 2
    ever = measure("runs", data, "--clock-col", 0, "--col", 2, "--threshold", half, "--from", start - 0.25 * T_REF)
    result = {"start": start, "data": data, "cpu": cpu, "reversals": reversals, "points": points,
              "rise_cycle": None, "held": False, "window": None}
    if ever["ones"]:
        rise = measure("edges", data, "--col", 2, "--threshold", half, "--from", start - 0.25 * T_REF)["first_rise_s"]
        cycle = int((rise - start) / T_REF)
        first = start + (cycle + 1) * T_REF
        window = ["--from", first - 0.25 * T_REF, "--to", first + (HELD - 0.25) * T_REF]
        flag = measure("runs", data, "--clock-col", 0, "--col", 2, "--threshold", half, *window)
        result.update(rise_cycle=cycle, window=window,
                      held=cycle < LOCK_LIMIT and flag["samples"] == HELD and flag["ones"] == HELD,
                      runs=measure("runs", data, "--clock-col", 0, "--col", 1, "--threshold", half, *window))
        if not result["held"]:
            print(f"loop: locked rose at cycle {cycle} and held {flag['ones']:.0f} of the {HELD} cycles after it",
                  flush=True)
    return result


def main():
    corner = Corner()

    started = time.time()
    usage_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not GCMEASURE.exists():
        fail(f"{GCMEASURE} is missing; run make tools")

    band, fine, slope, vctrl = choose_band(corner)
    fine, vctrl, fb_edge, ref_delay = refine_code(corner, band, fine, slope, vctrl)

    # Start 300 ps from the detector's own balance point, as the loop bench's settling run does
    offset = blocks.detector(blocks.dcobench.environment(), 1)[0]
    print(f"loop: the detector balances with fb {offset * 1e12:.1f} ps after the reference pin", flush=True)
    vectors = ["v(clk_ref)", "v(early)", "v(locked)", "v(fb)", "v(out)", "i(Vsupply)"]
    print(f"loop: running on transistors at {corner.name} from band {band}, code {fine}, gear Kp = 2 and a "
          f"300 ps phase error until locked holds {HELD} cycles, at most {LOCK_LIMIT} cycles to the rise",
          flush=True)
    run = settle(corner, band, fine, vctrl, fb_edge, ref_delay, "loop", vectors, offset=offset)
    data = run["data"]
    half = corner.vdd / 2
    print(f"cpu_minutes_loop = {run['cpu']:.2f}")
    print(f"cosim_time_reversals = {run['reversals']}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    if run["rise_cycle"] is None:
        print(f"loop: locked never rose in {LOCK_LIMIT} cycles", flush=True)
        print("locked = 0")
    else:
        window = run["window"]
        counts = measure("count", data, "--ref-col", 0, "--col", 4, "--threshold", half, *window)
        phase = measure("phase", data, "--ref-col", 0, "--col", 3, "--threshold", half, *window)

        # A slipping loop can still count N edges in every cycle, because its output edges sit
        # hundreds of picoseconds from the reference edges, so the total and the drift are checked too.
        right_count = counts["count_min"] == corner.ndiv and counts["count_max"] == corner.ndiv
        right_total = counts["periods"] >= HELD - 1 and counts["count_total"] == corner.ndiv * counts["periods"]
        steady = abs(phase["phase_drift_ps"]) <= DRIFT_LIMIT_PS
        quiet = run["runs"]["longest_run"] <= RUN_LIMIT
        locked = int(right_count and right_total and steady and quiet and run["held"])
        print(f"lock_cycle = {run['rise_cycle']}")
        print(f"locked_held = {int(run['held'])}")
        print_lock_counts(counts, phase)
        print(f"longest_run = {run['runs']['longest_run']:.0f}")
        print(f"locked = {locked}")
        if locked:
            dj = measure("dj", data, "--col", 4, "--threshold", half, *window)
            spur = measure("spur", data, "--col", 4, "--fref", F_REF, *window)
            duty = measure("duty", data, "--col", 4, "--threshold", half, *window)
            power = measure("power", data, "--col", 5, "--vdd", corner.vdd, *window)
            print(f"dj_pp_ps = {dj['dj_pp_ps']:.3f}")
            print(f"ref_spur_dbc = {spur['ref_spur_dbc']:.2f}")
            print(f"duty_pct = {duty['duty_min_pct']:.2f}")
            print(f"duty_pct = {duty['duty_max_pct']:.2f}")
            print(f"power_mw = {power['power_mw']:.3f}")
    usage_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_total = (usage_end.ru_utime + usage_end.ru_stime) - (usage_start.ru_utime + usage_start.ru_stime)
    print(f"cpu_minutes = {cpu_total / 60:.2f}")
    print(f"loop: done in {(time.time() - started) / 60:.1f} minutes of wall time", flush=True)


if __name__ == "__main__":
    main()
