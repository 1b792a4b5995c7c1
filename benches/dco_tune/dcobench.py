"""DCO bench circuit and runner"""

import os
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
GCMEASURE = pathlib.Path(os.environ.get("GCMEASURE", ROOT / "build/cmake/measure/gcmeasure"))
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Rough top-band frequency a corner, used only to pick time steps and run lengths
TOP_GUESS_MHZ = {"tt": 2550.0, "ss": 1950.0, "ff": 3450.0}
STEPS_PER_CYCLE = 50
# The quiet share's filtered gate nodes (vbn_f, vbp_f) keep any charge that the simulator loses for
# tens of microseconds. Plain trapezoidal integration with the step held near 50 a cycle walked
# vbn_f by up to 0.7 mV/us at ss. A tighter relative tolerance with a trace of damping holds both
# nodes within 0.06 mV/us at ss. More damping (xmu = 0.45) held them still but moved the ring's
# frequency by 0.45 % between 50 and 200 steps a cycle. Every deck of the core uses these options,
# so that their results compare.
SOLVER_OPTIONS = "method=trap xmu=0.49 reltol=1e-4 bypass=0"
SETTLE_CYCLES = 5
MEASURE_CYCLES = 8
MIDDLE_BAND = 32

CONTROLS = (["en", "fast"] + [f"band{k}" for k in range(6)] + [f"fine{k}" for k in range(8)]
            + [f"prop_w{k}" for k in range(4)] + ["prop_up"])

CIRCUIT = """\
* supplies through package impedance
Vdco dco_source 0 {{vdd}}
Rdco dco_source dco_pin 0.5
Ldco dco_pin vdd_dco 1n
Cdco vdd_dco 0 10p
Vbias bias_source 0 {{vdd}}
Rbias bias_source bias_pin 0.5
Lbias bias_pin vdd_bias 1n
Cbias vdd_bias 0 10p
Vcells cells_source 0 {{vdd}}
Rcells cells_source cells_pin 0.5
Lcells cells_pin vdd_cells 1n
Ccells vdd_cells 0 10p

* static codes
* The codes hold still through each run, so they are driven through 50 ohm. Kit buffers here
* would double the run time and change nothing.
{controls}
Xbias en fast iref_dco iref_dac vdd_bias 0 bias
Xdco en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd_dco 0 dco_core

* next stages
Xload0 ck0 0 0 vdd_cells vdd_cells load0 sky130_fd_sc_hd__inv_2
Xload1 ck1 0 0 vdd_cells vdd_cells load1 sky130_fd_sc_hd__inv_2
Xload2 ck2 0 0 vdd_cells vdd_cells load2 sky130_fd_sc_hd__inv_2

{start}"""

# Start the ring from one side, so that every run leaves the same metastable point the same way
RING_START = "* start the ring from one side\n.ic v(xdco.node0)=0\n"


def environment():
    """Corner settings from signoff"""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not started by signoff: " + ", ".join(missing) + " unset")
    if not CELLS.is_file():
        raise RuntimeError(f"kit cells not found at {CELLS}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def levels(band, code, prop_w=8, prop_up=0, en=1, fast=0):
    """Control bits as a dict of 0/1"""
    bits = {"en": en, "fast": fast, "prop_up": prop_up}
    bits.update({f"prop_w{k}": prop_w >> k & 1 for k in range(4)})
    bits.update({f"band{k}": band >> k & 1 for k in range(6)})
    bits.update({f"fine{k}": code >> k & 1 for k in range(8)})
    return bits


def control_lines(bits):
    """Sources through 50 ohm for every control input, held at bits"""
    return sequence_lines([(0.0, bits)])


def sequence_lines(stages, edge=50e-12):
    """Sources through 50 ohm for every control input, taking each stage's levels at its time"""
    lines = []
    for name in CONTROLS:
        points = [(0.0, stages[0][1][name])]
        for when, bits in stages[1:]:
            if bits[name] != points[-1][1]:
                points += [(when, points[-1][1]), (when + edge, bits[name])]
        if len(points) == 1:
            lines.append(f"V{name} {name}_source 0 {{{points[0][1]}*vdd}}")
        else:
            body = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
            lines.append(f"V{name} {name}_source 0 PWL({body})")
        lines.append(f"R{name} {name}_source {name} 50")
    return "\n".join(lines)


def estimate_mhz(corner, band):
    """Rough frequency of a band, for the time step only"""
    top = TOP_GUESS_MHZ.get(corner, TOP_GUESS_MHZ["tt"])
    return top / (1.0 + 4.0 * (63 - band) / 63)


def timing(corner, band):
    """Step, stop and window start for one band"""
    guess = estimate_mhz(corner, band) * 1e6
    step = 1.0 / (guess * 1.15 * STEPS_PER_CYCLE)
    settle = SETTLE_CYCLES / (guess * 0.85)
    stop = settle + MEASURE_CYCLES / (guess * 0.85)
    return step, stop, settle


def circuit(controls):
    """The bench circuit around the DCO core"""
    return CIRCUIT.format(controls=controls, start=RING_START)


def write_deck(path, title, settings, points, probes="v(ck1) i(vdco)"):
    """One deck that runs every point by alter, each to its own wave file"""
    first = points[0]["bits"]
    control = ["set num_threads=1", "set wr_singlescale"]
    for point in points:
        for name in CONTROLS:
            control.append(f"alter V{name} dc={point['bits'][name] * settings['vdd']:.4f}")
        control.append(f"tran {point['step']:.4g} {point['stop']:.4g} 0 {point['step']:.4g}")
        control.append(f"wrdata {point['wave']} {probes}")
        control.append("destroy all")
    text = "\n".join([
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {CELLS}",
        f".options {SOLVER_OPTIONS} klu",
        "",
        circuit(control_lines(first)),
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    path.write_text(text)


def write_step_deck(path, settings, band, before, after, when, stop, step, wave):
    """One run with a step of the fine code at when"""
    stages = [(0.0, levels(band, before)), (when, levels(band, after))]
    write_sequence_deck(path, settings, stages, stop, step, wave)


def write_sequence_deck(path, settings, stages, stop, step, wave, extra="", title="DCO code steps"):
    """One run through a list of (time, control bits) stages, the first at time zero, with any extra lines"""
    text = "\n".join([
        title,
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {CELLS}",
        f".options {SOLVER_OPTIONS} klu",
        "",
        circuit(sequence_lines(stages) + extra),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {wave} v(ck1)",
        ".endc",
        ".end",
        "",
    ])
    path.write_text(text)


def rising_edges(wave, start, stop, threshold):
    """Every rising edge of column 0 between start and stop, one gcmeasure call each"""
    edges = []
    cursor = start
    while True:
        try:
            figures = measure("edges", wave, "--col", 0, "--threshold", threshold, "--from", cursor, "--to", stop)
        except RuntimeError:
            break
        edges.append(figures["first_rise_s"])
        cursor = figures["first_rise_s"] + 1e-13
    return edges


def lag_seconds(edges, when, count=5):
    """Equivalent first-order lag of the frequency after a step at when

    The area between the settled frequency and the response, over the step, is
    the time constant of a first-order lag with the same phase error."""
    periods = [(edges[i + 1] - edges[i], 0.5 * (edges[i] + edges[i + 1])) for i in range(len(edges) - 1)]
    before = [period for period, middle in periods if middle < when][-count:]
    after = [period for period, middle in periods if middle > when]
    if len(before) < count or len(after) < 4 * count:
        raise RuntimeError("too few edges around the fine code step")
    f_before = count / sum(before)
    f_after = count / sum(after[-count:])
    if abs(f_after - f_before) < 1e-4 * f_before:
        raise RuntimeError("the fine code step moved the frequency too little to fit")
    area = sum((1.0 - (1.0 / period - f_before) / (f_after - f_before)) * period for period in after)
    return area


def simulate(deck, log):
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=deck.parent)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode} on {deck.name}, see {log}")


def run_deck(deck):
    """Run ngspice on one deck and raise on any error in its log"""
    log = deck.with_suffix(".log")
    simulate(deck, log)
    check_log(deck, log)
    return log


def check_log(deck, log):
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "aborted" in line or "singular" in line:
            raise RuntimeError(f"{deck.name}: {line.strip()}")


def run_points(settings, points, title, jobs, probes="v(ck1) i(vdco)", extra=()):
    """Split the points over a few decks and run them side by side, with any extra decks"""
    groups = [points[index::jobs] for index in range(jobs)]
    decks = []
    for index, group in enumerate(groups):
        if not group:
            continue
        deck = settings["folder"] / f"{title.split()[0].lower()}_{index}.sp"
        write_deck(deck, f"{title}, part {index}", settings, group, probes)
        decks.append(deck)
    decks += list(extra)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run_deck, decks))


def measure(command, wave, *options):
    """Run gcmeasure and return its figures, the last value of each name"""
    return {name: float(values[-1]) for name, values in measure_lines(command, wave, *options).items()}


def measure_lines(command, wave, *options):
    """Run gcmeasure for a command that prints a name on many lines, and return each name's values"""
    if not GCMEASURE.is_file():
        raise RuntimeError(f"gcmeasure not built at {GCMEASURE}")
    done = subprocess.run([str(GCMEASURE), command, str(wave), *map(str, options)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"gcmeasure {command} {wave}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise RuntimeError(f"gcmeasure {command}: unparsed line {line!r}")
        figures.setdefault(name.strip(), []).append(value.strip())
    return figures


def point(settings, band, code, tag, **options):
    """One operating point with its run length and wave file"""
    step, stop, settle = timing(settings["corner"], band)
    return {"band": band, "code": code, "tag": tag, "bits": levels(band, code, **options),
            "step": step, "stop": stop, "settle": settle,
            "wave": str(settings["folder"] / f"wave_{tag}.txt")}


# The coarse table that the loop model's block fits take, every eighth band at codes 0, 128 and 255
TABLE_BANDS = (0, 8, 16, 24, 32, 40, 48, 56, 63)
TABLE_CODES = (0, 128, 255)
TABLE_DECKS = 4


def table_points(settings):
    """The coarse table's operating points"""
    return [point(settings, band, code, f"table_b{band}_c{code}") for band in TABLE_BANDS for code in TABLE_CODES]


def table_decks(settings, points):
    """Write the coarse table's decks, always split alike, and return their paths"""
    decks = []
    for index in range(TABLE_DECKS):
        deck = settings["folder"] / f"table_{index}.sp"
        write_deck(deck, f"Table sweep, part {index}", settings, points[index::TABLE_DECKS])
        decks.append(deck)
    return decks


def frequency_mhz(entry):
    """Frequency of ck1 after settling"""
    figures = measure("freq", entry["wave"], "--col", 0, "--from", entry["settle"])
    if figures.get("cycles", 0) < MEASURE_CYCLES // 2:
        raise RuntimeError(f"{entry['tag']}: only {figures.get('cycles')} cycles measured")
    return figures["freq_mhz"]
