#!/usr/bin/env python3
# Loop model bench, and with --loop the transistor loop against it

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402

ROOT = blocks.ROOT
GCMODEL = ROOT / "build/cmake/model/gcmodel"
# gcmodel's exit status for a loop that never locked or whose locked fell
GCMODEL_LOCK_FAILED = 3
RELOCK_RATIOS = (13, 19)
# Decks run side by side in the block fits. Four keep the fits short where cores are free, as in the
# planted faults' runs, which start only once every bench has ended.
JOBS = int(os.environ.get("MODEL_JOBS", "4"))
LOOP = "--loop" in sys.argv[1:]
F_REF = blocks.F_REF
T_REF = blocks.T_REF
WINDOW_CYCLES = 56
HELD_FROM = 4
STEP_CYCLE = 20
# A quarter of an LSB and Ki 1/128 LSB recover three quarters of a 15 ps step in 9 to 17 cycles on
# transistors, and 15 ps stands clear of the 4 to 10 ps limit cycle. The 36 cycles after the step
# leave the slowest corner, ss, about half of them to spare.
REF_STEP = 15e-12
RECOVERED = 0.75
TRACK_GEAR = 4
# The co-simulation wrapper reads gear 5 as TRACK started in lock
LOCKED_GEAR = 5
# Start states that the model searches for the window's worst held DJ: the preset integral within two
# tracking Ki steps of the lock point and the reference within a picosecond of it. Farther starts read
# their own slow return, at under half a picosecond a cycle, rather than the limit cycle.
START_INTEGRALS = range(-8, 9, 4)
START_PHASES = [delta * 0.5e-12 for delta in range(-2, 3)]
DJ_LONG_CYCLES = 2100
DJ_LONG_FROM = 50
# The ring settles for about 80 ns after the preset moves it from the reset band, so the pre-run
# reads the frequency from 80 ns on and the window starts after it.
BAND_SETTLE = 80e-9
PRERUN_CYCLES = 8
# The logic locks on 4 sign changes in 64 decisions, which runs of at most 15 always give
RUN_LIMIT = 15
HOLD_CYCLES = 1_000_000
LOSS_SEARCH_CYCLES = 2000
BUDGET_OFFSETS = ((1e5, "100k"), (1e6, "1m"), (1e7, "10m"))


def fail(message):
    print(f"model: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60.0


def gcmodel(*arguments, lock_may_fail=False):
    """Run the loop model and return its figures. With lock_may_fail, a run whose loop never locks or loses
    lock, which gcmodel reports with exit status 3, returns None, so that the figures it would have made are left
    without a value and their rows fail, while the bench's other figures stand."""
    if not GCMODEL.is_file():
        fail(f"{GCMODEL} is missing; run make tools")
    done = subprocess.run([str(GCMODEL), *map(str, arguments)], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith("gcmodel:"):
            print(line, flush=True)
    if lock_may_fail and done.returncode == GCMODEL_LOCK_FAILED:
        print(f"model: gcmodel {arguments[0]} made no figure: {done.stderr.strip()}", flush=True)
        return None
    if done.returncode != 0:
        fail(f"gcmodel {arguments[0]} exited {done.returncode}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def print_bias_noise(figures):
    """The bias path's fitted frequency noise at each ratio's band, and its phase noise at three offsets"""
    for ratio, keys in sorted(figures["bias"].items()):
        print(f"bias_band_n{ratio} = {figures['bias_bands'][ratio]}")
        print(f"bias_fm_white_n{ratio}_hz2 = {keys['bias_fm_white_hz2']:.4g}")
        for index, value in enumerate(keys["bias_fm_decade_hz2"]):
            print(f"bias_fm_decade{index}_n{ratio}_hz2 = {value:.4g}")
        for offset, name in BUDGET_OFFSETS:
            density = blocks.biasnoise.density(keys["bias_fm_white_hz2"], keys["bias_fm_decade_hz2"], offset)
            print(f"bias_pn_{name}_n{ratio}_dbc = {10 * math.log10(density / (2 * offset ** 2)):.2f}")


def run_model(by_ratio, corner):
    """Relock over start phases at both ends of N and at the corner's N, each with the bias path's noise at its
    own band, a cold start, and the noise runs at the corner's N"""
    parameters = by_ratio[corner.ndiv]
    worst = 0.0
    for ratio, path in sorted(by_ratio.items()):
        figures = gcmodel("relock", path, "--ndiv", ratio, "--phases", 64)
        relock = float(figures["relock_us"])
        unlocked = int(figures["unlocked_phases"])
        residual = (f"held at {float(figures['bias_residual_wait_pct']):+.4f} %" if int(figures["bias_residual_held"])
                    else f"{float(figures['bias_residual_wait_pct']):+.4f} % at the wait's end")
        print(f"model: relock at N = {ratio}: worst {relock:.3f} us, best {float(figures['relock_best_us']):.3f} us, "
              f"{unlocked} of 64 phases unlocked, the bias residual {residual}", flush=True)
        print(f"relock_n{ratio}_us = {relock:.4f}")
        worst = max(worst, relock)
    print(f"relock_us = {worst:.4f}")
    cold = gcmodel("cold", parameters, "--ndiv", corner.ndiv)
    print(f"model: cold start at N = {corner.ndiv}: band {cold.get('band')}, fine {cold.get('fine')}, "
          f"cal_fail {cold.get('cal_fail')}", flush=True)
    print(f"cold_start_us = {float(cold['cold_start_us']):.4f}")
    # The runs below start from lock; a loop that never locks leaves their figures without a value
    noise = gcmodel("noise", parameters, lock_may_fail=True)
    if noise is not None:
        print("model: rj_ps, tj_ps and bw_mhz are estimates from the ring's simulated sensitivities and device "
              "noise, and dj_model_pp_ps and lc_spur_dbc come from the noiseless twin (deterministic)", flush=True)
        for name in ("rj_ps", "tj_ps", "dj_model_pp_ps", "lc_spur_dbc", "bw_mhz"):
            print(f"{name} = {float(noise[name]):.4f}")

    # Falls of locked over a long noisy record, and the time to find a 1 % frequency step
    hold = gcmodel("hold", parameters, "--cycles", HOLD_CYCLES, lock_may_fail=True)
    if hold is not None:
        print(f"model: {int(hold['lock_losses'])} falls of locked over {int(hold['hold_cycles'])} noisy cycles "
              f"after lock", flush=True)
        print(f"false_lock_losses = {int(hold['lock_losses'])}")
    found = []
    for offset in (1, -1):
        step = gcmodel("hold", parameters, "--cycles", LOSS_SEARCH_CYCLES, "--offset-pct", offset, lock_may_fail=True)
        if step is None:
            break
        cycles = int(step["first_loss_cycles"])
        print(f"model: a {offset:+d} % step dropped lock after {cycles} cycles" if cycles >= 0 else
              f"model: a {offset:+d} % step kept lock for {LOSS_SEARCH_CYCLES} cycles", flush=True)
        found.append(cycles if cycles >= 0 else LOSS_SEARCH_CYCLES)
    if len(found) == 2:
        print(f"loss_found_cycles = {max(found)}")


def preset_code(table, band, target):
    """Fractional fine code at which the table's band reaches the target, and the table's slope there"""
    codes = sorted(code for b, code in table if b == band)
    frequency = [table[band, code] for code in codes]
    for low, high, f_low, f_high in zip(codes, codes[1:], frequency, frequency[1:]):
        if f_low <= target <= f_high:
            slope = (f_high - f_low) / (high - low)
            return low + (target - f_low) / slope, slope
    raise RuntimeError(f"band {band} spans {frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz "
                       f"and misses {target / 1e6:.1f} MHz")


def read_series_file(path):
    """Phase column of the model's step file"""
    phases = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            phases.append(float(fields[4]))
    return phases


def drift_ps(phases):
    """Phase drift over a series, as gcmeasure phase reads it: the least-squares slope times the span"""
    count = len(phases)
    middle = (count - 1) / 2
    mean = sum(phases) / count
    slope = (sum((index - middle) * (phase - mean) for index, phase in enumerate(phases))
             / sum((index - middle) ** 2 for index in range(count)))
    return 1e12 * slope * (count - 1)


def prerun(corner, band, fine, vctrl, tag, loopdeck):
    """The loop deck through its start-up burst with the presets held: frequency, mirror level, edges"""
    stop = loopdeck.PRESET_END + PRERUN_CYCLES * T_REF
    vectors = ["v(out)", "v(fb)", "v(xpll.xdco.vctrl)", "v(ref)"]
    path = loopdeck.loop_deck(corner, band, fine, vctrl, loopdeck.BURST, stop, tag, vectors, gear=TRACK_GEAR)
    loopdeck.run_ngspice(path, corner.directory / f"{tag}.log")
    data = corner.directory / f"{tag}.dat"
    half = corner.vdd / 2
    settled = loopdeck.PRESET_END + BAND_SETTLE
    frequency = loopdeck.measure("freq", data, "--col", 0, "--threshold", half, "--from", settled)["freq_mhz"] * 1e6
    fb_edge = loopdeck.measure("edges", data, "--col", 1, "--threshold", half,
                               "--from", stop - 1.5 * T_REF)["first_rise_s"]
    last_burst = loopdeck.BURST[-1][0]
    ref_delay = loopdeck.measure("edges", data, "--col", 3, "--threshold", half,
                                 "--from", last_burst - 0.1e-9)["first_rise_s"] - last_burst
    print(f"loop:   in the loop deck, band {band} code {fine}: {frequency / 1e6:8.3f} MHz", flush=True)
    return frequency, loopdeck.last_value(data, 2), fb_edge, ref_delay


def centre_code(corner, band, table, aim, loopdeck):
    """Two adjacent codes that bracket the aim in the loop deck itself, and the fractional code between"""
    predicted, slope = preset_code(table, band, aim)
    fine = max(0, min(254, math.floor(predicted)))
    tried, vctrl = {}, None
    for attempt in range(5):
        # Keep the mirror level that each pre-run started from, since the window must start alike
        frequency, settled, fb_edge, ref_delay = prerun(corner, band, fine, vctrl, f"prerun_{attempt}", loopdeck)
        tried[fine] = (frequency, vctrl, fb_edge, ref_delay)
        vctrl = settled
        below = [code for code in tried if tried[code][0] <= aim]
        above = [code for code in tried if tried[code][0] > aim]
        if below and above and min(above) - max(below) == 1:
            low = max(below)
            f_low, f_high = tried[low][0], tried[low + 1][0]
            return low, low + (aim - f_low) / (f_high - f_low), tried[low], f_high
        # Aim at the pair around the estimate from the measured code nearest the aim, taking the side
        # that no pre-run has measured yet
        nearest = min(tried, key=lambda code: abs(tried[code][0] - aim))
        low = max(0, min(254, math.floor(nearest + (aim - tried[nearest][0]) / slope)))
        if not below:
            fine = low if low not in tried else min(above) - 1
        elif not above:
            fine = low + 1 if low + 1 not in tried else max(below) + 1
        else:
            fine = max(below) + 1
        fine = max(0, min(255, fine))
    raise RuntimeError(f"no two adjacent codes of band {band} bracket {aim / 1e6:.3f} MHz in the loop deck "
                       f"after {len(tried)} pre-runs")


def reset_weight():
    """The proportional weight that the logic's register block resets to, in eighths of an LSB"""
    text = (ROOT / "rtl/gc_registers.sv").read_text()
    match = re.search(r"PROP_W_RESET\s*=\s*4'd(\d+);", text)
    if not match:
        raise RuntimeError("rtl/gc_registers.sv gives no PROP_W_RESET")
    return int(match.group(1))


def worst_start(parameters, band, fine, integral, offset):
    """The preset integral and reference phase near the lock point whose held cycles read the worst DJ
    in the model"""
    worst = None
    for units in START_INTEGRALS:
        for delta in START_PHASES:
            figures = gcmodel("step", parameters, "--band", band, "--fine", fine, "--integral", integral + units,
                              "--gear", TRACK_GEAR, "--start-s", delta - offset, "--cycles", STEP_CYCLE,
                              "--worst-from", HELD_FROM, "--out", parameters.parent / "model_start.txt")
            held = float(figures["worst16_pp_ps"])
            if worst is None or held > worst[0]:
                worst = (held, units, delta)
    print(f"model: worst start {worst[1]:+d} integral units and {worst[2] * 1e12:+.0f} ps from the lock point, "
          f"{worst[0]:.2f} ps over the held cycles", flush=True)
    return worst


def transistor_window(corner, figures, loopdeck, beside):
    """Second run of the two-run form: the whole top level on transistors, started in lock, with beside(anchored
    parameter file, band, fine, detector offset) run alongside the window deck; returns its result last"""
    table = {key: value * figures["ratio"] for key, value in figures["table"].items()}
    band = figures["band"]

    # Centre the tracking code so that the proportional cell, on half the time at the logic's reset
    # weight, dithers about the target. The pre-runs run without the reference, whose supply current
    # moves the ring by supply_shift in the window, so they aim below the target by that much.
    weight = reset_weight()
    aim = corner.target - sum(step for bit, step in enumerate(figures["prop_cell_hz"]) if weight >> bit & 1) / 2
    aim /= figures["supply_shift"]
    fine, code, (frequency, vctrl, fb_edge, ref_delay), f_next = centre_code(corner, band, table, aim, loopdeck)
    centre = round(code * 1024)

    # Anchor the model's band at the two codes measured in place, for both runs of the two-run form. The
    # pre-runs hold the codes by stopping the reference, so they take the shift that its supply current
    # gives the ring in the window.
    shift = figures["supply_shift"]
    anchored = corner.directory / f"model_{corner.name}_in_place.params"
    blocks.write_parameters(anchored, corner, figures,
                            {(band, fine): frequency * shift, (band, fine + 1): f_next * shift})
    print(f"model: wrote {anchored}, band {band} anchored at codes {fine} and {fine + 1} in the loop deck",
          flush=True)

    # Start the window from the state that the model finds worst
    offset = figures["bbpd_offset_s"]
    model_held, units, delta = worst_start(anchored, band, fine, centre, offset)
    integral = centre + units
    print(f"loop: preset band {band}, code {code:.3f} (fine {fine}, integral {integral}), "
          f"reference pin {ref_delay * 1e12:.1f} ps after its source", flush=True)
    start = fb_edge - offset - ref_delay + delta
    edges = [start + k * T_REF + (REF_STEP if k >= STEP_CYCLE else 0.0) for k in range(WINDOW_CYCLES)]
    pulses = loopdeck.BURST + [(edge, edge + 0.5 * T_REF) for edge in edges]
    stop = edges[-1] + T_REF
    vectors = ["v(out)", "v(ref)", "v(early)", "v(locked)", "i(Vsupply)", "v(fb)"]
    path = loopdeck.loop_deck(corner, band, fine, vctrl, pulses, stop, "window", vectors,
                              integral=integral, gear=LOCKED_GEAR)
    print(f"loop: running {WINDOW_CYCLES} reference cycles on transistors at {corner.name} in tracking, started in "
          f"lock, the reference {REF_STEP * 1e12:.0f} ps later from cycle {STEP_CYCLE}", flush=True)
    # The settling run needs only the anchored parameter file and the presets, so it runs beside the
    # window rather than after it, which keeps the bench's wall time to the longer of the two. A failure
    # of either stops the other's ngspice run, since the bench fails either way.
    with ThreadPoolExecutor(max_workers=1) as pool:
        alongside = pool.submit(beside, anchored, band, fine, offset)
        alongside.add_done_callback(
            lambda done: done.exception() is not None and loopdeck.stop_runs("the settling run failed"))
        try:
            reversals = loopdeck.run_ngspice(path, corner.directory / "window.log")
        except BaseException:
            loopdeck.stop_runs("the transistor window failed")
            raise
        settled = alongside.result()
    window_cpu = loopdeck.CPU_SECONDS[path.name] / 60

    # Phase of fb against the reference pin in every cycle
    data = corner.directory / "window.dat"
    half = corner.vdd / 2
    phases = blocks.series(data, 1, 5, half, start - 0.25 * T_REF, stop - 0.25 * T_REF)
    if len(phases) != WINDOW_CYCLES:
        raise RuntimeError(f"the window holds {len(phases)} phases, not {WINDOW_CYCLES}")

    # The transistor loop's decisions before the step, from the last burst edge's on, which sets the
    # proportional cell through the first cycle; each reads on early at the next reference edge
    lines = blocks.dcobench.measure_lines("samples", data, "--clock-col", 1, "--col", 2, "--threshold", half,
                                          "--from", edges[0] - 0.25 * T_REF, "--to", edges[STEP_CYCLE] + 0.25 * T_REF)
    decisions = "".join(lines["bit"])
    if len(decisions) != STEP_CYCLE + 1:
        raise RuntimeError(f"the window holds {len(decisions)} decisions up to the step, not {STEP_CYCLE + 1}")

    # The model on the same step from the same codes, the same first phase and the same decisions up to
    # the step, so that both loops meet the step at the same point of their limit cycle
    model_file = corner.directory / "model_step.txt"
    model = gcmodel("step", anchored, "--band", band, "--fine", fine, "--integral", integral,
                    "--gear", TRACK_GEAR, "--start-s", -phases[0], "--cycles", WINDOW_CYCLES,
                    "--step-at", STEP_CYCLE, "--step-s", REF_STEP, "--decisions", decisions, "--out", model_file)
    model_phases = read_series_file(model_file)

    # The model free from the same start: its limit cycle over the held cycles, and its long run
    free = gcmodel("step", anchored, "--band", band, "--fine", fine, "--integral", integral,
                   "--gear", TRACK_GEAR, "--start-s", -phases[0], "--cycles", STEP_CYCLE,
                   "--worst-from", HELD_FROM, "--out", corner.directory / "model_free.txt")
    long_run = gcmodel("step", anchored, "--band", band, "--fine", fine, "--integral", integral,
                       "--gear", TRACK_GEAR, "--start-s", -phases[0], "--cycles", DJ_LONG_CYCLES,
                       "--worst-from", DJ_LONG_FROM, "--out", corner.directory / "model_long.txt")

    # Compare the recoveries, each about its own phase in the cycle before the step. The replayed
    # decisions leave both loops in the same dither state there, while the held cycles' mean moves by
    # half of any drift between them, which a loop this slow takes many cycles to pull back.
    def recovery(series):
        base = series[STEP_CYCLE - 1]
        return "".join(f"{phase - base:.6e}\n" for phase in series[STEP_CYCLE:])

    (corner.directory / "window_recovery.txt").write_text(recovery(phases))
    (corner.directory / "model_recovery.txt").write_text(recovery(model_phases))
    threshold = ["--threshold", -REF_STEP * (1 - RECOVERED)]

    # A loop of either kind that never recovers the step in the window leaves the agreement without a
    # figure, and the transistor window's own figures stand
    try:
        own = blocks.dcobench.measure("agreement", corner.directory / "window_recovery.txt",
                                      corner.directory / "window_recovery.txt", *threshold)
    except RuntimeError as error:
        print(f"model: the transistor window did not recover {RECOVERED:.0%} of the step: {error}", flush=True)
        own = None
    try:
        agreement = None if own is None else blocks.dcobench.measure(
            "agreement", corner.directory / "model_recovery.txt", corner.directory / "window_recovery.txt",
            *threshold)
    except RuntimeError as error:
        print(f"model: no agreement figure: {error}", flush=True)
        agreement = None

    # Lock before the step: the count, the total, the drift, the runs and the logic's own locked
    window = ["--from", edges[HELD_FROM] - 0.25 * T_REF, "--to", edges[STEP_CYCLE] - 0.25 * T_REF]
    counts = loopdeck.measure("count", data, "--ref-col", 1, "--col", 0, "--threshold", half, *window)
    decisions = loopdeck.measure("runs", data, "--clock-col", 1, "--col", 2, "--threshold", half, *window)
    phase = loopdeck.measure("phase", data, "--ref-col", 1, "--col", 5, "--threshold", half, *window)
    lock_flag = loopdeck.measure("runs", data, "--clock-col", 1, "--col", 3, "--threshold", half,
                                 "--from", edges[HELD_FROM] - 0.25 * T_REF, "--to", stop)
    held = STEP_CYCLE - HELD_FROM
    right_count = counts["count_min"] == corner.ndiv and counts["count_max"] == corner.ndiv
    right_total = counts["periods"] >= held - 1 and counts["count_total"] == corner.ndiv * counts["periods"]

    # Bound the drift by the free model's own over the same cycles, with its limit cycle's swing on top
    free_phases = read_series_file(corner.directory / "model_free.txt")[HELD_FROM:STEP_CYCLE]
    if len(free_phases) != held:
        raise RuntimeError(f"the model's free run holds {len(free_phases)} held cycles, not {held}")
    model_drift = drift_ps(free_phases)
    model_swing = 1e12 * (max(free_phases) - min(free_phases))
    drift_bound = abs(model_drift) + model_swing
    steady = abs(phase["phase_drift_ps"]) <= drift_bound
    quiet = decisions["longest_run"] <= RUN_LIMIT
    kept = lock_flag["samples"] > 0 and lock_flag["ones"] == lock_flag["samples"]

    # The limit cycle before the step, free model against transistors
    model_cycle = float(free["worst16_pp_ps"])
    cycle_error = 100 * abs(model_cycle - phase["phase_pp_ps"]) / phase["phase_pp_ps"]

    # A later reference leaves fb early, so the right correction moves fb later. Without a crossing the
    # fitted drift of fb's phase after the step gives the direction.
    if own is not None:
        slope = own["reference_slope_ps"]
    else:
        after = loopdeck.measure("phase", data, "--ref-col", 1, "--col", 5, "--threshold", half,
                                 "--from", edges[STEP_CYCLE] - 0.25 * T_REF, "--to", stop - 0.25 * T_REF)
        slope = after["phase_drift_ps"] / max(after["cycles"] - 1, 1)
    right_sign = slope > 0

    loopdeck.print_lock_counts(counts, phase)
    print(f"model_phase_pp_ps = {model_cycle:.2f}")
    print(f"model_drift_ps = {model_drift:.2f}")
    print(f"drift_bound_ps = {drift_bound:.2f}")
    print(f"model_start_pp_ps = {model_held:.2f}")
    print(f"model_dj_long_pp_ps = {float(long_run['worst16_pp_ps']):.2f}")
    print(f"longest_run = {decisions['longest_run']:.0f}")
    print(f"locked_held = {int(kept)}")
    print(f"ramp_ps_per_cycle = {slope:.3f}")
    if own is not None:
        print(f"crossing_cycle = {own['reference_crossing_cycle']:.3f}")
    print(f"limit_cycle_agreement_pct = {cycle_error:.3f}")
    if agreement is not None:
        print(f"model_ramp_ps_per_cycle = {agreement['model_slope_ps']:.3f}")
        print(f"model_crossing_cycle = {agreement['model_crossing_cycle']:.3f}")
        print(f"recovery_agreement_pct = {agreement['agreement_pct']:.3f}")
        print(f"agreement_pct = {max(agreement['agreement_pct'], cycle_error):.3f}")
    print(f"model_wall_ratio = {float(model['wall_s']) / max(window_cpu * 60.0, 1e-9):.3g}")
    print(f"cpu_minutes_window = {window_cpu:.2f}")
    print(f"cosim_time_reversals = {reversals}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    ok = right_count and right_total and steady and quiet and kept and right_sign
    return ok, data, window, settled


def settling_run(parameters, corner, band, fine, offset, loopdeck):
    """First run of the two-run form: ngspice from the preset codes in gear Kp = 2 with a 300 ps
    phase error, the DCO and the divider behavioural and fitted from the parameter file, until the
    logic's locked has held its cycles; the model from the same start beside it"""
    fitted = blocks.read_parameters(parameters)
    points = {code: hertz for (b, code), hertz in fitted["points"].items() if b == band}
    if fine not in points or fine + 1 not in points:
        raise RuntimeError(f"{parameters} holds no points of band {band} at codes {fine} and {fine + 1}")
    top = loopdeck.behavioural_top(corner, band, points, fitted["prop_cell_hz"], fitted["lag_s"],
                                   fitted["carry_kick_s"], fitted["divider_delay_s"], fitted["fb_high_fraction"],
                                   points[fine])
    print(f"model: behavioural DCO on band {band} at codes {sorted(points)}, lag {fitted['lag_s'] * 1e9:.2f} ns, "
          f"carry kick {fitted['carry_kick_s'] * 1e12:.2f} ps, divider {fitted['divider_delay_s'] * 1e12:.0f} ps "
          f"and {100 * fitted['fb_high_fraction']:.1f} % high", flush=True)

    # Where the feedback edges fall with the presets held
    _, _, fb_edge, ref_delay = loopdeck.prerun(corner, band, fine, None, "settle_prerun", top)

    # The run, and the band, which the behavioural DCO does not model
    vectors = ["v(clk_ref)", "v(early)", "v(locked)", "v(fb)", "v(xpll.band_code)"]
    print(f"loop: running ngspice with the behavioural DCO and divider at {corner.name} from band {band}, "
          f"code {fine}, gear Kp = 2 and a 300 ps phase error", flush=True)
    run = loopdeck.settle(corner, band, fine, None, fb_edge, ref_delay, "settle", vectors, top, offset)
    low, high = loopdeck.column_range(run["data"], 4, loopdeck.PRESET_END + 1e-9)
    band_kept = abs(low - band) < 0.5 and abs(high - band) < 0.5
    if not band_kept:
        print(f"model: the band code moved from {band} to between {low:.1f} and {high:.1f}, "
              f"where the behavioural DCO has no curve", flush=True)
    held = run["held"] and band_kept
    points_run = run["points"]
    print(f"settle_lock_cycle = {run['rise_cycle'] if run['rise_cycle'] is not None else -1}")
    print(f"settle_longest_run = {run['runs']['longest_run'] if run['rise_cycle'] is not None else -1:.0f}")
    print(f"settle_held = {int(held)}")
    print(f"settle_time_points = {points_run['accepted']:.0f}")
    print(f"settle_rejected_points = {points_run['rejected']:.0f}")
    print(f"settle_iterations_per_point = {points_run['iterations'] / max(points_run['accepted'], 1):.3f}")
    print(f"settle_time_reversals = {run['reversals']}")
    cpu = sum(loopdeck.CPU_SECONDS[name] for name in ("settle_prerun.sp", "settle.sp")) / 60
    print(f"cpu_minutes_settle = {cpu:.2f}")

    # The model from the same presets, printed beside it
    cycles = loopdeck.LOCK_LIMIT + loopdeck.HELD + 2
    settle_file = corner.directory / "model_settle.txt"
    gcmodel("step", parameters, "--band", band, "--fine", fine, "--integral", fine << 10,
            "--gear", loopdeck.PRESET_GEAR, "--start-s", loopdeck.PHASE_ERROR - offset, "--cycles", cycles,
            "--out", settle_file)
    rows = [line.split() for line in settle_file.read_text().splitlines() if line.strip() and line[0] != "#"]
    if len(rows) != cycles or any(len(row) < 6 for row in rows):
        raise RuntimeError(f"{settle_file} does not hold {cycles} cycles with a locked column")
    locked = [int(row[5]) for row in rows]
    rise = next((cycle for cycle, flag in enumerate(locked) if flag), None)
    model_held = rise is not None and rise < loopdeck.LOCK_LIMIT and all(locked[rise:rise + loopdeck.HELD])
    print(f"model_settle_lock_cycle = {rise if rise is not None else -1}")
    print(f"model_settle_held = {int(model_held)}")
    return held


def main():
    started = time.time()
    loopdeck = blocks.load_loop_deck()
    corner = loopdeck.Corner()
    settings = blocks.dcobench.environment()
    print(f"model: fitting the blocks at {corner.name} for N = {corner.ndiv}", flush=True)
    figures = blocks.fit(settings, corner, JOBS, residual=not LOOP)
    blocks.print_figures(figures)
    if not LOOP:
        print(f"bias_residual_wait_pct = {figures['bias_residual_wait'] * 100:.5g}")
        print(f"bias_residual_late_pct = {figures['bias_residual_late'] * 100:.5g}")

    # Share of a proportional step's phase that lands in its own reference cycle, for a first-order lag
    lag = figures["lag_s"] / T_REF
    print(f"prop_in_cycle_pct = {100 * (1 - lag * (1 - math.exp(-1 / lag))):.1f}")

    # The noise estimate serves the model bench's noisy runs; the loop's model runs are noiseless
    ratios = sorted(set(RELOCK_RATIOS + (corner.ndiv,)))
    if not LOOP:
        print("model: noise keys, estimates from the ring's simulated edge sensitivities and device noise",
              flush=True)
        figures.update(blocks.noise(settings, corner, figures["band"], JOBS, figures["table"], ratios))
        print(f"ring_cycle_jitter_fs = {figures['ring_cycle_jitter_s'] * 1e15:.4g}")
        print(f"ring_flicker_pn_100k_dbc = {figures['ring_flicker_pn_100k_dbc']:.2f}")
        print(f"ref_jitter_fs = {figures['ref_jitter_s'] * 1e15:.4g}")
        print_bias_noise(figures)
    parameters = settings["folder"] / f"model_{corner.name}.params"
    blocks.write_parameters(parameters, corner, figures)
    print(f"model: wrote {parameters}", flush=True)
    print(f"model: block fits took {(time.time() - started) / 60:.1f} minutes of wall time", flush=True)

    if not LOOP:
        # One parameter file a ratio, each with the bias path's noise at its own band
        by_ratio = {}
        for ratio in ratios:
            by_ratio[ratio] = settings["folder"] / f"model_{corner.name}_n{ratio}.params"
            blocks.write_parameters(by_ratio[ratio], corner, figures, ratio=ratio)
            print(f"model: wrote {by_ratio[ratio]}", flush=True)
        run_model(by_ratio, corner)
    else:
        held, data, window, settled = transistor_window(
            corner, figures, loopdeck, lambda anchored, band, fine, offset:
            settling_run(anchored, corner, band, fine, offset, loopdeck))
        locked = int(held and settled)
        print(f"locked = {locked}")
        if locked:
            half = corner.vdd / 2
            dj = loopdeck.measure("dj", data, "--col", 0, "--threshold", half, *window)
            spur = loopdeck.measure("spur", data, "--col", 0, "--fref", F_REF, *window)
            duty = loopdeck.measure("duty", data, "--col", 0, "--threshold", half, *window)
            power = loopdeck.measure("power", data, "--col", 4, "--vdd", corner.vdd, *window)
            print(f"dj_pp_ps = {dj['dj_pp_ps']:.3f}")
            print(f"ref_spur_dbc = {spur['ref_spur_dbc']:.2f}")
            print(f"duty_pct = {duty['duty_min_pct']:.2f}")
            print(f"duty_pct = {duty['duty_max_pct']:.2f}")
            print(f"power_mw = {power['power_mw']:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"model: done in {(time.time() - started) / 60:.1f} minutes of wall time", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        fail(str(error))
