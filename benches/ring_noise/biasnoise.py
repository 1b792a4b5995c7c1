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

# The ring's footers take their gate from vctrl and its headers from vbp, so every device that moves
# either node moves all three stages at once: the bias generator, the mirror and fine DAC into the
# vctrl diode, and the vbp generator. The ring's own devices are in the delay-line estimate.
COMMON_NODES = ("vctrl", "vbp")

# Test currents of about nine fine LSBs, far above the simulator's wander and still small signal
INJECTION_A = 2e-6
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


def injections(times):
    """Test currents into vctrl (raising it) from the first time to the second, and out of vbp after it"""
    on, swap = times
    edge = INJECTION_EDGE_S
    return "\n".join([
        "* test currents into the common gate nodes",
        f"Iinject_vctrl 0 xdco.vctrl PWL(0 0 {on:.6e} 0 {on + edge:.6e} {INJECTION_A:g} "
        f"{swap:.6e} {INJECTION_A:g} {swap + edge:.6e} 0)",
        f"Iinject_vbp xdco.vbp 0 PWL(0 0 {swap:.6e} 0 {swap + edge:.6e} {INJECTION_A:g})",
    ])


def sensitivity_deck(settings, bits, frequency, folder):
    """One transient: the bare operating point, then a current into vctrl, then one out of vbp"""
    cycle = 1.0 / frequency
    on = SETTLE_S + BEFORE_CYCLES * cycle
    swap = on + AFTER_CYCLES * cycle
    stop = swap + AFTER_CYCLES * cycle
    step = cycle / (1.15 * dcobench.STEPS_PER_CYCLE)
    deck = folder / "bias_sensitivity.sp"
    wave = folder / "wave_bias_sensitivity.txt"
    dcobench.write_sequence_deck(deck, settings, [(0.0, bits)], stop, step, wave, extra="\n" + injections((on, swap)),
                                 title="Bias-path sensitivity of the DCO frequency")
    windows = {"vctrl": (on, on - BEFORE_CYCLES * cycle, swap), "vbp": (swap, on + 10 * cycle, stop)}
    return {"deck": deck, "wave": wave, "windows": windows}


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
    """Operating points of vctrl and vbp, bare and with each test current"""
    prints = " ".join(f"v(xdco.{node})" for node in COMMON_NODES)
    currents = "* test currents into the common gate nodes\nIinject_vctrl 0 xdco.vctrl dc 0\nIinject_vbp xdco.vbp 0 dc 0"
    control = ["op", "echo level bare", f"print {prints}",
               f"alter iinject_vctrl dc={INJECTION_A:g}", "op", "echo level vctrl", f"print {prints}",
               "alter iinject_vctrl dc=0", f"alter iinject_vbp dc={INJECTION_A:g}", "op", "echo level vbp",
               f"print {prints}"]
    return point_deck(folder / "bias_levels.sp", "Bias-path levels of the DCO's common gate nodes", settings, bits,
                      currents, control)


def read_levels(log):
    """Each case's node voltages from the level deck's log"""
    levels = {}
    for case, block in re.findall(r"(?ms)^level (\w+)\n(.*?)(?=^level |\Z)", log.read_text(errors="replace")):
        values = dict(re.findall(r"(?m)^v\(xdco\.(\w+)\) = (\S+)", block))
        if set(values) != set(COMMON_NODES):
            raise BenchError(f"level deck printed {sorted(values)} in case {case}")
        levels[case] = {node: float(value) for node, value in values.items()}
    if set(levels) != {"bare", "vctrl", "vbp"}:
        raise BenchError(f"level deck printed the cases {sorted(levels)}")
    return levels


def noise_deck(settings, bits, gains, folder):
    """.noise of the DCO frequency as the gains weigh the two common nodes, with the sparse solver"""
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


def density(white, decade, offset):
    """One-sided frequency noise of the fitted parts at an offset, Hz^2/Hz"""
    return white + sum(value / (1 + (offset / (1e3 * 10 ** index)) ** 2) for index, value in enumerate(decade))


def bias_keys(settings, band, fine, frequency, folder, say=None):
    """The loop model's two bias-path noise keys at a band and fine code, estimates from .noise

    The gains of the frequency on vctrl and vbp come from one transient with a test current into
    each node, over the levels that the same currents give at the operating point."""
    say = say or (lambda text: print(f"bias_noise: {text}", flush=True))
    folder.mkdir(parents=True, exist_ok=True)
    bits = dcobench.levels(band, fine)

    # Run the sensitivity transient beside the operating points
    run = sensitivity_deck(settings, bits, frequency, folder)
    levels_deck = level_deck(settings, bits, folder)
    say(f"sensitivity transient and operating points at band {band} fine {fine}, "
        f"{INJECTION_A * 1e6:g} uA into vctrl and out of vbp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(dcobench.run_deck, [run["deck"], levels_deck]))
    levels = read_levels(logs[1])

    # Read each test current's frequency step
    threshold = 0.5 * settings["vdd"]
    steps = {}
    for node, (when, start, stop) in run["windows"].items():
        step = dcobench.measure("codestep", run["wave"], "--col", 0, "--threshold", threshold,
                                "--at", when, "--from", start, "--to", stop)
        steps[node] = step["f_after_hz"] - step["f_before_hz"]
    # The vbp current goes on as the vctrl current goes off, so its own step adds back the vctrl one
    steps["vbp"] += steps["vctrl"]

    # Solve for the gains from the two steps and the level moves
    moved = {case: {node: levels[case][node] - levels["bare"][node] for node in COMMON_NODES}
             for case in ("vctrl", "vbp")}
    if abs(moved["vbp"]["vctrl"]) > 0.01 * abs(moved["vbp"]["vbp"]):
        raise BenchError(f"a current out of vbp moved vctrl by {moved['vbp']['vctrl'] * 1e3:.4g} mV")
    gains = {"vbp": steps["vbp"] / moved["vbp"]["vbp"]}
    gains["vctrl"] = (steps["vctrl"] - gains["vbp"] * moved["vctrl"]["vbp"]) / moved["vctrl"]["vctrl"]
    say(f"frequency steps {steps['vctrl'] / 1e6:.4f} MHz (into vctrl) and {steps['vbp'] / 1e6:.4f} MHz "
        f"(out of vbp); levels moved vctrl {moved['vctrl']['vctrl'] * 1e3:.4f} mV, vbp "
        f"{moved['vctrl']['vbp'] * 1e3:.4f} mV and {moved['vbp']['vbp'] * 1e3:.4f} mV")
    say(f"gains {gains['vctrl'] / 1e9:.4f} GHz/V on vctrl and {gains['vbp'] / 1e9:.4f} GHz/V on vbp")
    if not (steps["vctrl"] > 0 and steps["vbp"] > 0 and gains["vctrl"] > 0 and gains["vbp"] < 0):
        raise BenchError("a test current moved the frequency the wrong way or not at all")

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
    return keys
