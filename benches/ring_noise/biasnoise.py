"""DCO frequency noise from the bias path, common to every ring stage"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dco_tune"))
import dcobench  # noqa: E402
sys.path.insert(0, str(ROOT / "benches/ring_noise"))
from ringnoise import BenchError, figures, tool_path  # noqa: E402

# Each ring stage starves its pull-up and pull-down through two pairs of devices: the quiet share
# takes its gates from vbn_f and vbp_f, which sit behind the core's low-pass filters, and the fine
# share from vctrl, the fine DAC's diode, and vbp, its header copy. Every device that moves one of
# these nodes moves all three stages at once: the bias generator, the quiet chain and its filters,
# the fine DAC and its diode, and the header copies. The ring's own devices are in the delay-line
# estimate.
COMMON_NODES = ("vctrl", "vbp", "vbn_f", "vbp_f")
# The fine nodes answer a test current within nanoseconds, so one transient steps them in turn.
# The filtered nodes settle over tens of microseconds, so each gets its test current from the
# operating point on, in a transient of its own that is timed like the first one's bare window.
FAST_NODES = ("vctrl", "vbp")
FILTERED_NODES = ("vbn_f", "vbp_f")

# Test currents of a few millivolts at each node, far above the simulator's wander and still small
# signal: about nine fine LSBs into the fine diodes, and a few nanoamperes into the filtered nodes,
# whose resistors hold them at hundreds of kilohms. A positive current flows into the node.
INJECTION_A = {"vctrl": 2e-6, "vbp": -2e-6, "vbn_f": 4e-9, "vbp_f": -4e-9}
INJECTION_EDGE_S = 50e-12
# The ring runs up to 0.25 % fast for its first 20 ns from the operating point
SETTLE_S = 50e-9
# The frequency handed in comes from the coarse table and may run a few per cent fast of the band
BEFORE_CYCLES = 24
AFTER_CYCLES = 40
NOISE_SWEEP = "dec 5 1k 100meg"
FIT_FROM_HZ = 1e3
FIT_TO_HZ = 1e8
DECADES = 6
# The fit is reported on both sides of this offset, below which the loop's integral path follows
SPLIT_HZ = 3e4


def injections(times):
    """Test currents into vctrl (raising it) from the first time to the second, and out of vbp after it"""
    on, swap = times
    edge = INJECTION_EDGE_S
    up, down = INJECTION_A["vctrl"], -INJECTION_A["vbp"]
    return "\n".join([
        "* test currents into the fine gate nodes",
        f"Iinject_vctrl 0 xdco.vctrl PWL(0 0 {on:.6e} 0 {on + edge:.6e} {up:g} "
        f"{swap:.6e} {up:g} {swap + edge:.6e} 0)",
        f"Iinject_vbp xdco.vbp 0 PWL(0 0 {swap:.6e} 0 {swap + edge:.6e} {down:g})",
    ])


def sensitivity_decks(settings, bits, frequency, folder):
    """The fine nodes' transient (bare, then a current into vctrl, then one out of vbp), and one
    transient for each filtered node with its test current held from the operating point"""
    cycle = 1.0 / frequency
    on = SETTLE_S + BEFORE_CYCLES * cycle
    swap = on + AFTER_CYCLES * cycle
    stop = swap + AFTER_CYCLES * cycle
    step = cycle / (1.15 * dcobench.STEPS_PER_CYCLE)
    runs = []
    deck = folder / "bias_sensitivity.sp"
    wave = folder / "wave_bias_sensitivity.txt"
    dcobench.write_sequence_deck(deck, settings, [(0.0, bits)], stop, step, wave, extra="\n" + injections((on, swap)),
                                 title="Bias-path sensitivity of the DCO frequency to its fine nodes")
    runs.append({"deck": deck, "wave": wave,
                 "windows": {"vctrl": (on, on - BEFORE_CYCLES * cycle, swap), "vbp": (swap, on + 10 * cycle, stop)}})
    for node in FILTERED_NODES:
        deck = folder / f"bias_sensitivity_{node}.sp"
        wave = folder / f"wave_bias_sensitivity_{node}.txt"
        current = INJECTION_A[node]
        line = (f"* test current into {node}, held from the operating point\n"
                f"Iinject_{node} 0 xdco.{node} dc {current:g}" if current > 0 else
                f"* test current out of {node}, held from the operating point\n"
                f"Iinject_{node} xdco.{node} 0 dc {-current:g}")
        dcobench.write_sequence_deck(deck, settings, [(0.0, bits)], on, step, wave, extra="\n" + line,
                                     title=f"Bias-path sensitivity of the DCO frequency to {node}")
        runs.append({"deck": deck, "wave": wave, "windows": {node: (None, on - BEFORE_CYCLES * cycle, on)}})
    return runs


def point_deck(path, title, settings, bits, extra, control, options=()):
    """A deck at the operating point, without the transient's solver settings"""
    path.write_text("\n".join([
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {dcobench.CELLS}",
        *options,
        "",
        dcobench.circuit(dcobench.control_lines(bits) + "\n" + extra),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ]))
    return path


def level_deck(settings, bits, folder):
    """Operating points of the common gate nodes, bare and with each node's test current alone"""
    prints = " ".join(f"v(xdco.{node})" for node in COMMON_NODES)
    lines = ["* test currents into the common gate nodes"]
    for node in COMMON_NODES:
        lines.append(f"Iinject_{node} 0 xdco.{node} dc 0")
    control = ["op", "echo level bare", f"print {prints}"]
    for node in COMMON_NODES:
        control += [f"alter iinject_{node} dc={INJECTION_A[node]:g}", "op", f"echo level {node}", f"print {prints}",
                    f"alter iinject_{node} dc=0"]
    return point_deck(folder / "bias_levels.sp", "Bias-path levels of the DCO's common gate nodes", settings, bits,
                      "\n".join(lines), control)


def read_levels(log):
    """Each case's node voltages from the level deck's log"""
    levels = {}
    for case, block in re.findall(r"(?ms)^level (\w+)\n(.*?)(?=^level |\Z)", log.read_text(errors="replace")):
        values = dict(re.findall(r"(?m)^v\(xdco\.(\w+)\) = (\S+)", block))
        if set(values) != set(COMMON_NODES):
            raise BenchError(f"level deck printed {sorted(values)} in case {case}")
        levels[case] = {node: float(value) for node, value in values.items()}
    if set(levels) != {"bare", *COMMON_NODES}:
        raise BenchError(f"level deck printed the cases {sorted(levels)}")
    return levels


def noise_deck(settings, bits, gains, folder):
    """.noise of the DCO frequency as the gains weigh the four common nodes, with the sparse solver"""
    spectrum = folder / "bias_fm_spectrum.txt"
    frequency = " + ".join(f"({gains[node]:.6e})*v(xdco.{node})" for node in COMMON_NODES)
    probe = "\n".join([
        "* frequency deviation in hertz, as a voltage; a probe, not part of the circuit",
        f"Bfrequency frequency 0 V={frequency}",
        "* dummy input, which .noise needs",
        "Vnoise_input noise_input 0 dc 0 ac 1",
        "Rnoise_input noise_input 0 1k",
    ])
    control = ["set sqrnoise", "set wr_singlescale", f"noise v(frequency) vnoise_input {NOISE_SWEEP} 1",
               "setplot noise1", f"wrdata {spectrum} onoise_spectrum", "setplot noise2", "print all"]
    deck = point_deck(folder / "bias_noise.sp", "Bias-path frequency noise of the DCO", settings, bits, probe,
                      control, options=(".options sparse",))
    return deck, spectrum


def contributors(log, count=6):
    """The largest integrated shares of the frequency noise, by device, from the noise summary"""
    text = log.read_text(errors="replace")
    totals = {}
    for name, value in re.findall(r"(?m)^onoise_total\.m\.(\S+)\.msky130_\w+ = (\S+)$", text):
        totals[name] = float(value)
    for name, value in re.findall(r"(?m)^onoise_total_r\.(\S+)\.x0\.r(?:body|head) = (\S+)$", text):
        totals[name] = totals.get(name, 0.0) + float(value)
    whole = sum(totals.values())
    if not whole > 0:
        raise BenchError("the noise summary gave no device totals")
    ranked = sorted(totals.items(), key=lambda item: -item[1])[:count]
    return [(name, value / whole) for name, value in ranked]


def fit(spectrum):
    """White part and the six decade sources of the frequency noise, by gcnoise"""
    gcnoise = tool_path("GCNOISE", "build/cmake/pnoise/gcnoise")
    done = subprocess.run([gcnoise, "fmfit", str(spectrum), "--from", str(FIT_FROM_HZ), "--to", str(FIT_TO_HZ)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"gcnoise fmfit: {done.stderr.strip()}")
    found = figures(done.stdout)
    for name in ("fm_white_hz2", "fit_worst_db"):
        if not math.isfinite(found.get(name, math.nan)):
            raise BenchError(f"gcnoise fmfit gave no {name}")

    # Read the decade line, which holds six numbers
    line = re.search(r"(?m)^fm_decade_hz2 = (.*)$", done.stdout)
    try:
        decade = [float(word) for word in line.group(1).split()] if line else []
    except ValueError:
        decade = []
    if len(decade) != DECADES or not all(math.isfinite(value) and value >= 0 for value in decade):
        raise BenchError(f"gcnoise fmfit gave no line of {DECADES} decade densities")
    found["fm_decade_hz2"] = decade
    return found


def fit_errors(spectrum, keys, split):
    """Least and greatest error of the fit in dB, (below split, above split), over the fit window

    The filtered reference falls as 1/f^3 above its pole, steeper than any first-order source, so
    the fit lies under the measured density there; the split shows where."""
    errors = ([], [])
    for line in spectrum.read_text().splitlines():
        try:
            offset, measured = (float(word) for word in line.split()[:2])
        except ValueError:
            continue
        if FIT_FROM_HZ <= offset <= FIT_TO_HZ and measured > 0:
            fitted = density(keys["bias_fm_white_hz2"], keys["bias_fm_decade_hz2"], offset)
            errors[offset >= split].append(10 * math.log10(fitted / measured))
    if not all(errors):
        raise BenchError(f"the spectrum holds no points on both sides of {split:g} Hz")
    return tuple((min(side), max(side)) for side in errors)


def density(white, decade, offset):
    """One-sided frequency noise of the fitted parts at an offset, Hz^2/Hz"""
    return white + sum(value / (1 + (offset / (1e3 * 10 ** index)) ** 2) for index, value in enumerate(decade))


def solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting"""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("the test currents' level moves are not independent")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                ratio = rows[row][column] / rows[column][column]
                rows[row] = [a - ratio * b for a, b in zip(rows[row], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def bias_keys(settings, band, fine, frequency, folder, say=None):
    """The loop model's two bias-path noise keys at a band and fine code, estimates from .noise

    The gains of the frequency on the four common nodes come from a test current into each node:
    the fine nodes' in one transient, the filtered nodes' each in its own, held from the operating
    point. The same currents' level moves at the operating point give the gains by a linear solve."""
    say = say or (lambda text: print(f"bias_noise: {text}", flush=True))
    folder.mkdir(parents=True, exist_ok=True)
    bits = dcobench.levels(band, fine)

    # Run the sensitivity transients beside the operating points
    runs = sensitivity_decks(settings, bits, frequency, folder)
    levels_deck = level_deck(settings, bits, folder)
    say(f"sensitivity transients and operating points at band {band} fine {fine}, test currents "
        + ", ".join(f"{node} {INJECTION_A[node] * 1e6:+g} uA" for node in COMMON_NODES))
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(dcobench.run_deck, [run["deck"] for run in runs] + [levels_deck]))
    levels = read_levels(logs[-1])

    # Read each test current's frequency step
    threshold = 0.5 * settings["vdd"]
    steps = {}
    first = runs[0]
    for node, (when, start, stop) in first["windows"].items():
        step = dcobench.measure("codestep", first["wave"], "--col", 0, "--threshold", threshold,
                                "--at", when, "--from", start, "--to", stop)
        steps[node] = step["f_after_hz"] - step["f_before_hz"]
    # The vbp current goes on as the vctrl current goes off, so its own step adds back the vctrl one
    steps["vbp"] += steps["vctrl"]
    # The filtered nodes' runs are read over the fine run's bare window
    bare_from, bare_to = first["windows"]["vctrl"][1], first["windows"]["vctrl"][0]
    bare = dcobench.measure("freq", first["wave"], "--col", 0, "--threshold", threshold,
                            "--from", bare_from, "--to", bare_to)["freq_mhz"] * 1e6
    for run in runs[1:]:
        (node, (_, start, stop)), = run["windows"].items()
        held = dcobench.measure("freq", run["wave"], "--col", 0, "--threshold", threshold,
                                "--from", start, "--to", stop)["freq_mhz"] * 1e6
        steps[node] = held - bare

    # Solve for the gains from the steps and the level moves
    moved = {case: {node: levels[case][node] - levels["bare"][node] for node in COMMON_NODES}
             for case in COMMON_NODES}
    for case in COMMON_NODES:
        if not abs(moved[case][case]) > 1e-5:
            raise BenchError(f"the test current at {case} moved it by only {moved[case][case] * 1e3:.4g} mV")
    matrix = [[moved[case][node] for node in COMMON_NODES] for case in COMMON_NODES]
    gains = dict(zip(COMMON_NODES, solve(matrix, [steps[case] for case in COMMON_NODES])))
    for case in COMMON_NODES:
        say(f"test current at {case}: frequency {steps[case] / 1e6:+.4f} MHz, levels moved "
            + ", ".join(f"{node} {moved[case][node] * 1e3:+.4f} mV" for node in COMMON_NODES))
    say("gains " + ", ".join(f"{gains[node] / 1e9:.4f} GHz/V on {node}" for node in COMMON_NODES))
    if not (gains["vctrl"] > 0 and gains["vbn_f"] > 0 and gains["vbp"] < 0 and gains["vbp_f"] < 0):
        raise BenchError("a common node moved the frequency the wrong way or not at all")

    # Run .noise of the frequency and fit its white part and decade sources
    deck, spectrum = noise_deck(settings, bits, gains, folder)
    say(f".noise of the frequency, {NOISE_SWEEP}")
    log = dcobench.run_deck(deck)
    fitted = fit(spectrum)
    say("largest shares of the frequency noise, integrated over the sweep: "
        + ", ".join(f"{name} {share:.2f}" for name, share in contributors(log)))
    keys = {"bias_fm_white_hz2": fitted["fm_white_hz2"], "bias_fm_decade_hz2": fitted["fm_decade_hz2"]}
    for offset in (1e5, 1e6):
        at = density(keys["bias_fm_white_hz2"], keys["bias_fm_decade_hz2"], offset)
        say(f"L({offset / 1e3:g} kHz) of the bias path {10 * math.log10(at / (2 * offset ** 2)):.2f} dBc/Hz")
    say(f"fit within {fitted['fit_worst_db']:.2f} dB from {FIT_FROM_HZ:g} to {FIT_TO_HZ:g} Hz")
    below, above = fit_errors(spectrum, keys, SPLIT_HZ)
    say(f"fit error {below[0]:+.2f} to {below[1]:+.2f} dB below {SPLIT_HZ / 1e3:g} kHz and {above[0]:+.2f} to "
        f"{above[1]:+.2f} dB above it")
    return keys
