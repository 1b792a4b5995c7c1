"""Block simulations that fit the loop model at one corner"""

import importlib.util
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dco_tune"))
import dcobench  # noqa: E402
sys.path.insert(0, str(ROOT / "benches/ring_noise"))
import ringnoise  # noqa: E402
import biasnoise  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
BAND_CODES = (0, 64, 128, 192, 255)
PROP_CODE = 128
# The ring runs up to 0.25 % fast for its first 20 ns from the operating point
PROP_SETTLE = 50e-9
# Proportional cells in the order they turn on: the 1 LSB cell by prop_up, as the lag is read
# from it, then the 1/8, 1/4 and 1/2 LSB cells by their weight bits
PROP_ORDER = (3, 0, 1, 2)
CARRY_STEPS = ((127, 128), (128, 127))
STEP_BEFORE_CYCLES = 30
STEP_AFTER_CYCLES = 70
ENVIRONMENT_STOP = 60e-9
ENVIRONMENT_SETTLE = 10e-9
MIN_DIVIDER_DELAY = 100e-12
DETECTOR_WARMUP = 2
DETECTOR_GRIDS = (150e-12, 15e-12, 2e-12)
DETECTOR_STEPS = (10e-12, 5e-12, 5e-12)
DETECTOR_POINTS = 11
FB_HIGH = 0.45
REFERENCE_EDGE = 150e-12
# The co-simulation bridges add 10 ps at the input, 10 ps in the logic and half of a 100 ps
# output edge before a code buffer switches.
BRIDGE_DELAY = 70e-12
BIAS_STARTUP = ROOT / "benches/bias_startup.sp"
# The DCO current's error after en rises, at the end of the wait and 8 us later
RESIDUAL_LINES = {"wait": "settle_dco_enable_wait_pct", "late": "settle_dco_enable_late_pct"}


def load_loop_deck():
    """The closed-loop bench's deck writer, for the decks that use the whole top level"""
    spec = importlib.util.spec_from_file_location("loopdeck", ROOT / "benches/loop/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rises(wave, column, threshold, start=None, stop=None):
    """Every rising edge of one vector"""
    options = ["--col", column, "--threshold", threshold]
    if start is not None:
        options += ["--from", start]
    if stop is not None:
        options += ["--to", stop]
    return [float(value) for value in dcobench.measure_lines("rises", wave, *options)["rise_s"]]


def series(wave, reference_column, column, threshold, start, stop):
    """Phase of one vector's rising edge against each reference edge"""
    lines = dcobench.measure_lines("series", wave, "--ref-col", reference_column, "--col", column,
                                   "--threshold", threshold, "--from", start, "--to", stop)
    return [float(value) for value in lines["phase_s"]]


def period_at(table, band, code):
    """Period at a band and code, linear in band between the nearest measured bands"""
    bands = sorted({b for b, c in table if c == code})
    below = max([b for b in bands if b <= band], default=bands[0])
    above = min([b for b in bands if b >= band], default=bands[-1])
    if below == above:
        below, above = (bands[0], bands[1]) if band < bands[0] else (bands[-2], bands[-1]) \
            if band > bands[-1] else (below, above)
    if below == above:
        return 1.0 / table[below, code]
    low, high = 1.0 / table[below, code], 1.0 / table[above, code]
    return low + (high - low) * (band - below) / (above - below)


def nearest_band(table, target):
    """Band whose code 128 lies nearest the target, by the table"""
    return min(range(64), key=lambda band: abs(1.0 / period_at(table, band, 128) - target))


def dco_table(settings, jobs):
    points = dcobench.table_points(settings)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(dcobench.run_deck, dcobench.table_decks(settings, points)))
    return {(entry["band"], entry["code"]): dcobench.frequency_mhz(entry) * 1e6 for entry in points}


def step_deck(settings, band, before, after, frequency, tag):
    cycle = 1.0 / frequency
    when = STEP_BEFORE_CYCLES * cycle
    stop = when + STEP_AFTER_CYCLES * cycle
    deck = settings["folder"] / f"{tag}.sp"
    wave = settings["folder"] / f"wave_{tag}.txt"
    dcobench.write_step_deck(deck, settings, band, before, after, when, stop,
                             cycle / (1.15 * dcobench.STEPS_PER_CYCLE), wave)
    return {"deck": deck, "wave": wave, "when": when}


def code_step(settings, step):
    return dcobench.measure("codestep", step["wave"], "--col", 0, "--threshold", 0.5 * settings["vdd"],
                            "--at", step["when"])


def prop_deck(settings, band, frequency):
    """One run at code 128 that turns the proportional cells on one after another"""
    cycle = 1.0 / frequency
    first = PROP_SETTLE + STEP_BEFORE_CYCLES * cycle
    times = [first + index * STEP_AFTER_CYCLES * cycle for index in range(len(PROP_ORDER))]
    stop = times[-1] + STEP_AFTER_CYCLES * cycle
    stages = [(0.0, dcobench.levels(band, PROP_CODE, prop_w=8))]
    weight = 0
    for cell, when in zip(PROP_ORDER, times):
        weight |= 1 << cell
        stages.append((when, dcobench.levels(band, PROP_CODE, prop_w=weight, prop_up=1)))
    deck = settings["folder"] / "step_prop.sp"
    wave = settings["folder"] / "wave_step_prop.txt"
    dcobench.write_sequence_deck(deck, settings, stages, stop, cycle / (1.15 * dcobench.STEPS_PER_CYCLE), wave)
    # Each step is read from the 30 cycles before it to the next step, as a lone step would be
    windows = [(when - STEP_BEFORE_CYCLES * cycle, when + STEP_AFTER_CYCLES * cycle) for when in times]
    return {"deck": deck, "wave": wave, "cells": dict(zip(PROP_ORDER, zip(times, windows)))}


def prop_steps(settings, run):
    """Each proportional cell's frequency step, by cell, and the 1 LSB cell's whole fit"""
    fits = {}
    for cell, (when, (start, stop)) in run["cells"].items():
        fits[cell] = dcobench.measure("codestep", run["wave"], "--col", 0, "--threshold", 0.5 * settings["vdd"],
                                      "--at", when, "--from", start, "--to", stop)
        step = fits[cell]["f_after_hz"] - fits[cell]["f_before_hz"]
        if step != step:
            raise RuntimeError(f"proportional cell {cell} gave no frequency step")
        # A cell steered the wrong way steps down; the model runs it as measured, and the loop's rows judge it
        if not step > 0:
            print(f"model blocks: proportional cell {cell} stepped the frequency by {step:.4g} Hz, "
                  f"the wrong way or not at all", flush=True)
    return [fits[cell]["f_after_hz"] - fits[cell]["f_before_hz"] for cell in range(len(PROP_ORDER))], fits[3]


def detector_deck(settings, offsets, tag, step):
    """The phase detector with fb stepped through offsets from the reference edge"""
    vdd = settings["vdd"]
    first = 2e-9
    cycles = DETECTOR_WARMUP + len(offsets) + 1
    reference = [(0.0, 0.0)]
    feedback = [(0.0, 0.0)]
    plan = [-2e-9] * DETECTOR_WARMUP + list(offsets) + [-2e-9]
    for index in range(cycles):
        rise = first + index * T_REF
        reference += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (rise + 0.5 * T_REF, vdd),
                      (rise + 0.5 * T_REF + REFERENCE_EDGE, 0.0)]
        # The buf_2 that drives fb adds about 100 ps, which the measured series takes in
        start = rise + plan[index]
        feedback += [(start, 0.0), (start + 50e-12, vdd), (start + FB_HIGH * T_REF, vdd),
                     (start + FB_HIGH * T_REF + 50e-12, 0.0)]
    stop = first + cycles * T_REF + 2e-9

    def pwl(points):
        return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)

    text = f"""Phase detector offset and code delay
.include {settings['header']}
.include {settings['netlist']}
.include {dcobench.CELLS}
.options method=trap bypass=0 klu

* supplies through package impedance
Vsup supply 0 {vdd}
Rsup supply supply_r 0.5
Lsup supply_r vdd 1n
Vcells cells 0 {vdd}
Rcells cells cells_r 0.5
Lcells cells_r vcell 1n

* reference through 50 ohm into the pad's wiring, as in the loop deck
Vref ref_source 0 PWL({pwl(reference)})
Rref ref_source ref 50
Cw_ref ref 0 300f

* feedback from a kit buffer, as the divider's output stage would drive it
Vfb fb_source 0 PWL({pwl(feedback)})
Xfb_driver fb_source 0 0 vcell vcell fb sky130_fd_sc_hd__buf_2
Cw_fb fb 0 6f

Xdut ref fb early clk_ref vdd 0 bbpd

* logic loads: the input buffers of the co-simulated logic and its clock tree
Cw_early early 0 4f
Xin_early early 0 0 vcell vcell early_logic sky130_fd_sc_hd__buf_2
Cw_early_logic early_logic 0 2f
Xin_clk_ref clk_ref 0 0 vcell vcell clk_logic sky130_fd_sc_hd__buf_2
Cw_clk_ref clk_ref 0 10f
Cw_clk_logic clk_logic 0 2f

* one code line: its buf_1 driver into about 15 fF
Xcode_driver clk_logic 0 0 vcell vcell code sky130_fd_sc_hd__buf_1
Cw_code code 0 15f

.control
set num_threads=1
set wr_singlescale
tran {step:.3g} {stop:.6e} 0 {step:.3g}
wrdata {settings['folder'] / ('wave_' + tag + '.txt')} v(ref) v(fb) v(clk_ref) v(early) v(code)
.endc
.end
"""
    deck = settings["folder"] / f"{tag}.sp"
    deck.write_text(text)
    return {"deck": deck, "wave": settings["folder"] / f"wave_{tag}.txt", "first": first,
            "offsets": list(offsets), "stop": stop}


def detector_result(settings, run):
    """Offsets at the pins and the count of early decisions"""
    half = 0.5 * settings["vdd"]
    first = run["first"] + DETECTOR_WARMUP * T_REF
    count = len(run["offsets"])
    window = (first - 0.25 * T_REF, first + (count - 0.25) * T_REF)
    offsets = series(run["wave"], 0, 1, half, *window)
    if len(offsets) != count:
        raise RuntimeError(f"detector run: {len(offsets)} feedback phases for {count} cycles")
    decisions = dcobench.measure("runs", run["wave"], "--clock-col", 2, "--col", 3, "--threshold", half,
                                 "--from", first + 0.25 * T_REF, "--to", first + (count + 0.25) * T_REF)
    if decisions["samples"] != count:
        raise RuntimeError(f"detector run: {decisions['samples']:.0f} decisions for {count} cycles")
    delays = series(run["wave"], 0, 4, half, *window)
    return offsets, int(decisions["ones"]), sum(delays) / len(delays)


def detector(settings, jobs):
    """Find the fb offset where the decision turns, on three ever finer grids"""
    centre = 0.0
    code_delay = None
    for level, (spacing, step) in enumerate(zip(DETECTOR_GRIDS, DETECTOR_STEPS)):
        half_width = spacing * (DETECTOR_POINTS - 1) / 2
        planned = [centre - half_width + index * spacing for index in range(DETECTOR_POINTS)]
        run = detector_deck(settings, planned, f"detector_{level}", step)
        dcobench.run_deck(run["deck"])
        offsets, ones, delay = detector_result(settings, run)
        code_delay = delay if code_delay is None else code_delay
        if ones == 0 or ones == DETECTOR_POINTS:
            raise RuntimeError(f"detector grid {level}: the decision never turns between "
                               f"{offsets[0] * 1e12:.0f} and {offsets[-1] * 1e12:.0f} ps")
        # fb is early while it rises before the sampling instant, so the first ones decisions read 1
        turn = 0.5 * (offsets[ones - 1] + offsets[ones])
        print(f"model blocks: detector grid {spacing * 1e12:.0f} ps turns at {turn * 1e12:.1f} ps", flush=True)
        # The drivers shift every planned offset alike, so plan the next grid about the turn
        centre = turn - (sum(offsets) / len(offsets) - sum(planned) / len(planned))
    return turn, DETECTOR_GRIDS[-1], code_delay + BRIDGE_DELAY


def environment_run(settings, loopdeck, corner, band, code, jobs, reference=False):
    """The whole top level at fixed codes: frequency, divider delay and fb duty in place, with the
    reference still or running into the detector and the logic's input buffers"""
    tag = "environment_reference" if reference else "environment"
    deck = loopdeck.deck_head(corner, f"top level at band {band} code {code}")
    if reference:
        pulses = [(2e-9 + k * T_REF, 2e-9 + (k + 0.5) * T_REF) for k in range(int(ENVIRONMENT_STOP / T_REF) + 1)]
        deck += loopdeck.reference_source(pulses, corner, ENVIRONMENT_STOP)
        deck += loopdeck.logic_input_loads()
    else:
        deck += "Vref ref 0 0\n"
    for k, level in enumerate(loopdeck.bits(band, 6)):
        deck += loopdeck.static_driver(f"band{k}", f"band{k}", level, corner)
    for k, level in enumerate(loopdeck.bits(code, 8)):
        deck += loopdeck.static_driver(f"fine{k}", f"fine{k}", level, corner)
    deck += loopdeck.start_state(corner)
    for name, level in (("prop_w0", 0), ("prop_w1", 0), ("prop_w2", 0), ("prop_w3", 1), ("prop_up", 0),
                        ("en", 1), ("fast", 0), ("msel", corner.msel), ("s0", corner.swallow & 1), ("s1", corner.swallow >> 1)):
        deck += loopdeck.static_driver(name, name, level, corner)
    deck += loopdeck.pll_instance()
    step = 1.0 / (corner.target * loopdeck.STEPS_PER_DCO_CYCLE)
    deck += loopdeck.control(corner, ENVIRONMENT_STOP, ["v(xpll.ck1)", "v(fb)"], f"{tag}.dat", step)
    path = settings["folder"] / f"{tag}.sp"
    path.write_text(deck)
    return path


def environment_frequency(settings, tag):
    wave = settings["folder"] / f"{tag}.dat"
    return dcobench.measure("freq", wave, "--col", 0, "--threshold", 0.5 * settings["vdd"],
                            "--from", ENVIRONMENT_SETTLE)["freq_mhz"] * 1e6


def environment_result(settings, corner):
    wave = settings["folder"] / "environment.dat"
    half = 0.5 * settings["vdd"]
    frequency = dcobench.measure("freq", wave, "--col", 0, "--threshold", half,
                                 "--from", ENVIRONMENT_SETTLE)["freq_mhz"] * 1e6
    clock = rises(wave, 0, half, ENVIRONMENT_SETTLE)
    feedback = rises(wave, 1, half, ENVIRONMENT_SETTLE)
    if len(feedback) < 2:
        raise RuntimeError("the top level gave fewer than two fb edges")
    delays = []
    for edge in feedback:
        # The divider cannot answer within MIN_DIVIDER_DELAY of its clock edge, so a shorter gap
        # means that the edge before it clocked the count.
        earlier = [time for time in clock if time < edge - MIN_DIVIDER_DELAY]
        if not earlier:
            raise RuntimeError("no oscillator edge before an fb edge")
        delays.append(edge - earlier[-1])
    duty = dcobench.measure("duty", wave, "--col", 1, "--threshold", half, "--from", ENVIRONMENT_SETTLE)
    counts = [sum(1 for time in clock if a <= time < b) for a, b in zip(feedback, feedback[1:])]
    if any(count != corner.ndiv for count in counts):
        raise RuntimeError(f"the divider counted {counts} at N = {corner.ndiv}")
    return frequency, sum(delays) / len(delays), duty["duty_mean_pct"] / 100.0


def bias_startup_deck(settings):
    """The bias start-up bench's deck as it stands, with the corner's models and the cells after its title"""
    title, _, body = BIAS_STARTUP.read_text().partition("\n")
    deck = settings["folder"] / "bias_startup.sp"
    deck.write_text("\n".join([
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {dcobench.CELLS}",
        body,
    ]))
    return deck


def bias_residual(deck):
    """The DCO current's error against the settled copy, as fractions, from the start-up deck's log"""
    log = deck.with_suffix(".log").read_text(errors="replace")
    residual = {}
    for key, name in RESIDUAL_LINES.items():
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise RuntimeError(f"{deck.name}: {len(values)} lines give {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise RuntimeError(f"{deck.name}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{deck.name}: {name} = {values[0]} is not a number")
        residual[key] = value / 100
    return residual


def fit(settings, corner, jobs=2, residual=False):
    """Every block figure the model takes, measured at this corner, and with residual the bias's start-up
    residual from its own deck, run beside the band sweep"""
    loopdeck = load_loop_deck()
    table = dco_table(settings, jobs)
    band = nearest_band(table, corner.target)
    print(f"model blocks: band {band} lies nearest {corner.target / 1e6:.1f} MHz by the table", flush=True)

    # Codes across the chosen band, the proportional step, the code steps and the top level
    guess = 1.0 / period_at(table, band, 128)
    points = [dcobench.point(settings, band, code, f"band_b{band}_c{code}") for code in BAND_CODES]
    # The proportional step is a difference of 0.07 %, so every cell is read from one settled run, 20
    # cycles before and the last 35 of 70 after it turns on, rather than from two short runs a cell.
    prop = prop_deck(settings, band, guess)
    steps = {"prop": prop}
    for before, after in CARRY_STEPS:
        steps[(before, after)] = step_deck(settings, band, before, after, guess, f"step_{before}_{after}")
    # The reference draws supply current through the package, which moves the ring by tens of ppm, so
    # the table is scaled to the top level with the reference running, and the shift is kept for
    # frequencies measured in place without it
    top = environment_run(settings, loopdeck, corner, band, 128, jobs)
    top_reference = environment_run(settings, loopdeck, corner, band, 128, jobs, reference=True)
    startup = [bias_startup_deck(settings)] if residual else []
    dcobench.run_points(settings, points, "Band sweep", jobs,
                        extra=[step["deck"] for step in steps.values()] + [top, top_reference] + startup)
    for entry in points:
        table[band, entry["code"]] = dcobench.frequency_mhz(entry) * 1e6

    cells, lag = prop_steps(settings, prop)
    prop_step = cells[3]
    kicks = []
    for key in CARRY_STEPS:
        step = code_step(settings, steps[key])
        # An advance at the step shortens the late lag below what the frequency step explains
        expected = (step["f_after_hz"] - step["f_before_hz"]) * lag["lag_s"]
        kicks.append((expected - step["lag_cycles"]) / step["f_after_hz"])
    in_place, divider_delay, fb_high = environment_result(settings, corner)
    running = environment_frequency(settings, "environment_reference")
    ratio = running / table[band, 128]

    offset, aperture, code_delay = detector(settings, jobs)
    figures = {
        "table": table, "band": band, "ratio": ratio, "supply_shift": running / in_place,
        "prop_step_hz": prop_step * ratio,
        "prop_cell_hz": [step * ratio for step in cells],
        "lag_s": lag["lag_s"], "carry_kicks_s": kicks, "divider_delay_s": divider_delay,
        "fb_high_fraction": fb_high, "bbpd_offset_s": offset, "bbpd_aperture_s": aperture,
        "code_delay_s": code_delay,
    }
    for deck in startup:
        figures.update({f"bias_residual_{key}": value for key, value in bias_residual(deck).items()})
    return figures


def write_parameters(path, corner, figures, in_place=None, ratio=None):
    """Write the model's parameter file at a division ratio, the corner's by default, with that ratio's
    bias-path noise if the figures hold it; in_place holds (band, code) points measured in the loop deck"""
    ratio = ratio or corner.ndiv
    table = dict(figures["table"])
    in_place = in_place or {}
    kick = max(figures["carry_kicks_s"], key=abs)
    lines = [
        f"# Loop model parameters at {corner.name}, written by benches/model/run.py from block",
        "# simulations at this corner of the netlists that the sign-off run gives each cell (the drawn",
        "# DCO core as extracted). Oscillator points are the DCO bench's,",
        f"# scaled by {figures['ratio']:.5f}, the top level's frequency with the reference running over the",
        f"# DCO bench's at band {figures['band']} code 128.",
    ]
    if in_place:
        lines.append("# Points " + ", ".join(f"band {band} code {code}" for band, code in sorted(in_place))
                     + " are measured in the loop deck itself and moved by the reference's supply shift.")
    lines += [
        f"corner = {corner.name}",
        f"ndiv = {ratio}",
        f"f_ref_hz = {F_REF:.6e}",
    ]
    points = {key: frequency * figures["ratio"] for key, frequency in table.items()}
    points.update(in_place)
    for (band, code), frequency in sorted(points.items()):
        lines.append(f"dco_point = {band} {code} {frequency:.6e}")
    for key in ("prop_step_hz", "lag_s", "code_delay_s", "divider_delay_s", "fb_high_fraction",
                "bbpd_offset_s", "bbpd_aperture_s"):
        lines.append(f"{key} = {figures[key]:.6e}")
    lines.append("prop_cell_hz = " + " ".join(f"{step:.6e}" for step in figures["prop_cell_hz"]))
    lines.append(f"carry_kick_s = {kick:.6e}")
    if "bias_residual_wait" in figures:
        lines.append("# The bias's start-up residual on the DCO current, from benches/bias_startup.sp at this corner")
        for key in ("bias_residual_wait", "bias_residual_late"):
            lines.append(f"{key} = {figures[key]:.6e}")
    ring_keys = ("ring_cycle_jitter_s", "ring_flicker_pn_100k_dbc", "ref_jitter_s")
    bias = figures.get("bias", {}).get(ratio)
    if all(key in figures for key in ring_keys) and bias is not None:
        lines.append("# Noise, estimates from the ring's simulated edge sensitivities and device noise at band "
                     f"{figures['band']}, and from")
        lines.append(f"# .noise of the bias path over its measured frequency gains at band {figures['bias_bands'][ratio]}, "
                     f"nearest N = {ratio}")
        for key in ring_keys:
            lines.append(f"{key} = {figures[key]:.6e}")
        lines.append(f"bias_fm_white_hz2 = {bias['bias_fm_white_hz2']:.6e}")
        lines.append("bias_fm_decade_hz2 = " + " ".join(f"{value:.6e}" for value in bias["bias_fm_decade_hz2"]))
    else:
        lines.append("# No noise keys: this file serves noiseless runs only")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The figures of a parameter file, with its oscillator points as {(band, code): Hz}"""
    figures = {"points": {}}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#")[0].split("=")
        if len(fields) != 2:
            if line.split("#")[0].strip():
                raise RuntimeError(f"{path}:{number}: cannot read '{line}'")
            continue
        key, values = fields[0].strip(), fields[1].split()
        try:
            if key == "dco_point":
                band, code, hertz = values
                figures["points"][int(band), int(code)] = float(hertz)
            elif key == "corner":
                figures[key] = values[0]
            else:
                numbers = [float(value) for value in values]
                figures[key] = numbers if key in ("prop_cell_hz", "bias_fm_decade_hz2") else numbers[0]
        except (ValueError, IndexError):
            raise RuntimeError(f"{path}:{number}: cannot read '{line}'") from None
    return figures


def print_figures(figures):
    for name, value, scale, unit in (
            ("table_ratio", figures["ratio"], 1, ""),
            ("supply_shift_ppm", figures["supply_shift"] - 1, 1e6, "ppm"),
            ("prop_step_khz", figures["prop_step_hz"], 1e-3, "kHz"),
            *((f"prop_cell{cell}_khz", step, 1e-3, "kHz") for cell, step in enumerate(figures["prop_cell_hz"])),
            ("lag_ns", figures["lag_s"], 1e9, "ns"),
            ("carry_kick_up_ps", figures["carry_kicks_s"][0], 1e12, "ps"),
            ("carry_kick_down_ps", figures["carry_kicks_s"][1], 1e12, "ps"),
            ("divider_delay_ps", figures["divider_delay_s"], 1e12, "ps"),
            ("fb_high_fraction", figures["fb_high_fraction"], 1, ""),
            ("bbpd_offset_ps", figures["bbpd_offset_s"], 1e12, "ps"),
            ("code_delay_ps", figures["code_delay_s"], 1e12, "ps")):
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not a number")
        print(f"{name} = {value * scale:.6g}")


def noise(settings, corner, band, jobs, table, ratios):
    """The ring's noise estimate at the loop's band and code 128, the reference's, and the bias path's at
    code 128 of the band nearest each division ratio's output, since its gain on vctrl moves with the band"""
    bands = {ratio: nearest_band(table, ratio * F_REF) for ratio in ratios}

    def bias_each():
        return {ratio: biasnoise.bias_keys(settings, bands[ratio], 128, 1.0 / period_at(table, bands[ratio], 128),
                                           settings["folder"] / f"bias_noise_n{ratio}",
                                           say=lambda text, ratio=ratio: print(f"bias_noise n{ratio}: {text}",
                                                                               flush=True))
                for ratio in ratios}

    # Run the ring estimate beside the bias bench, whose bands run one after the other
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ringnoise.noise_keys, settings["header"], settings["netlist"], corner.name, band, 128,
                           settings["folder"] / "noise", jobs=jobs)
        bias = pool.submit(bias_each)
        keys = ring.result()
        keys["bias"] = bias.result()
    keys["bias_bands"] = bands
    return keys
