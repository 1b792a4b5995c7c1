#!/usr/bin/env python3
"""Divider count bench"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
GCMEASURE = pathlib.Path(os.environ.get("GCMEASURE", ROOT / "build/cmake/measure/gcmeasure"))
BEHAVIOURAL_MODEL = ROOT / "spice/behavioural/divider_behav.spice"
CELLS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DEFAULT_FIN_MHZ = {"tt": 1650, "ss": 1300, "ff": 2500}
RATIOS = range(13, 20)
POWER_RATIO = 19
SETTLE_PERIODS = 2
COUNT_PERIODS = 6
STEPS_PER_CYCLE = 50
BEHAVIOURAL_STEP = 2e-12

# Power-up states of the prescaler (q1 q2_b q3) and the counter (k0 k1)
STARTS = {
    "zeros": (0, 1, 0, 0, 0),
    "ones": (1, 0, 1, 1, 1),
    "mixed": (0, 0, 1, 1, 0),
    "stuck": (1, 1, 1, 0, 1),
}

DECK = """\
Divider count, N = {ratio}
.include {header}
.include {netlist}
.include {cells}
.param fin_mhz = {fin_mhz}
.param period = {{1u/fin_mhz}}
.options method=trap bypass=0 klu

* supplies through package impedance, with damped decoupling
Vdivider divider_source 0 {{vdd}}
Rdivider divider_source divider_pin 0.5
Ldivider divider_pin vdd_divider 1n
Cdivider vdd_divider divider_decap 200p
Rdivider_decap divider_decap 0 1
Vcells cells_source 0 {{vdd}}
Rcells cells_source cells_pin 0.5
Lcells cells_pin vdd_cells 1n
Ccells vdd_cells cells_decap 200p
Rcells_decap cells_decap 0 1

* input clock with real edges
Vclock clock_source 0 PULSE(0 {{vdd}} {{0.25*period}} 30p 30p {{0.5*period-30p}} {{period}})
Xclock1 clock_source 0 0 vdd_cells vdd_cells clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid 0 0 vdd_cells vdd_cells ckin sky130_fd_sc_hd__inv_2
Croute_ckin ckin 0 8f

* divide ratio through kit buffers
Vmsel msel_source 0 {{{msel}*vdd}}
Vs0 s0_source 0 {{{s0}*vdd}}
Vs1 s1_source 0 {{{s1}*vdd}}
Xmsel msel_source 0 0 vdd_cells vdd_cells msel sky130_fd_sc_hd__buf_2
Xs0 s0_source 0 0 vdd_cells vdd_cells s0 sky130_fd_sc_hd__buf_2
Xs1 s1_source 0 0 vdd_cells vdd_cells s1 sky130_fd_sc_hd__buf_2

Xdivider ckin msel s0 s1 fb vdd_divider 0 divider

* next stage and the route to it
Xload fb 0 0 vdd_cells vdd_cells fb_load sky130_fd_sc_hd__inv_1
Croute_fb fb 0 6f
{extra}{initial}
.control
set num_threads=1
set wr_singlescale
tran {step} {stop} 0 {max_step}
{measures}wrdata {wave} v(fb) v(ckin) i(vdivider){vectors}
.endc
.end
"""

# Behavioural copies on the same input: one fitted, one with no delay
BEHAVIOURAL = """
* behavioural dividers on the same input
.include {behavioural}
Xfitted ckin msel s0 s1 fb_fitted vdd_divider 0 divider_behav level={{vdd}}
Xmark ckin msel s0 s1 fb_mark vdd_divider 0 divider_behav level={{vdd}}
+ fb_rise_delay=1p fb_fall_delay=1p fb_rise_time=1p fb_fall_time=1p
"""

# Edge times of the third fb period, and the input edge that starts each
EDGES = """\
meas tran mark_rise when v(fb_mark)={half} rise=3
meas tran mark_fall when v(fb_mark)={half} fall=3
let rise_from = mark_rise - {window}
let fall_from = mark_fall - {window}
meas tran input_rise when v(ckin)={half} rise=1 td=$&rise_from
meas tran input_fall when v(ckin)={half} rise=1 td=$&fall_from
meas tran transistor_rise when v(fb)={half} rise=3
meas tran transistor_fall when v(fb)={half} fall=3
meas tran fitted_rise when v(fb_fitted)={half} rise=3
meas tran fitted_fall when v(fb_fitted)={half} fall=3
"""


def initial_lines(start):
    """.ic lines that set one power-up state"""
    if start is None:
        return ""
    q1, q2_b, q3, k0, k1 = STARTS[start]
    level = {0: "0", 1: os.environ["SIGNOFF_VDD"]}
    nodes = {"xdivider.q1": q1, "xdivider.q2_b": q2_b, "xdivider.q3": q3,
             "xdivider.k0": k0, "xdivider.k0_b": 1 - k0,
             "xdivider.k1": k1, "xdivider.k1_b": 1 - k1}
    return "".join(f".ic v({node})={level[value]}\n" for node, value in nodes.items())


def controls(ratio):
    """msel, s0, s1 for N = 4 M + S"""
    msel = 1 if ratio >= 16 else 0
    swallow = ratio - 4 * (3 + msel)
    return msel, swallow & 1, swallow >> 1


def measure(command, wave, *options):
    """Run gcmeasure and return its figures"""
    if not GCMEASURE.is_file():
        raise RuntimeError(f"gcmeasure not built at {GCMEASURE}")
    result = subprocess.run([str(GCMEASURE), command, str(wave), *options],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def run_ngspice(deck, log):
    """Run one deck and return its log, failing on any ngspice error"""
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "rror" in text or "failed" in text:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return text


def simulate(folder, ratio, fin_mhz, start=None, periods=COUNT_PERIODS, behavioural=False):
    """Write and run one deck, return the wave file, the window and the log"""
    msel, s0, s1 = controls(ratio)

    # Name the files and time the run
    tag = f"n{ratio}_f{fin_mhz:g}" + (f"_{start}" if start else "") + ("_behavioural" if behavioural else "")
    deck = folder / f"count_{tag}.sp"
    wave = folder / f"count_{tag}.txt"
    period = 1e-6 / fin_mhz
    settle = (SETTLE_PERIODS * ratio + 2) * period
    stop = settle + (periods + 1) * ratio * period
    step = period / STEPS_PER_CYCLE
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Add the behavioural copies when asked
    extra, measures, vectors = "", "", ""
    if behavioural:
        extra = BEHAVIOURAL.format(behavioural=BEHAVIOURAL_MODEL)
        measures = EDGES.format(half=vdd / 2, window=f"{0.5 * period:.4g}")
        vectors = " v(fb_fitted)"
    deck.write_text(DECK.format(
        ratio=ratio, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        cells=CELLS, fin_mhz=fin_mhz, msel=msel, s0=s0, s1=s1, initial=initial_lines(start),
        extra=extra, step=f"{step:.4g}", stop=f"{stop:.4g}",
        max_step=f"{min(step, BEHAVIOURAL_STEP) if behavioural else step:.4g}",
        measures=measures, wave=wave, vectors=vectors))

    # Drop an old waveform so that a failed run can't pass
    if wave.exists():
        wave.unlink()
    text = run_ngspice(deck, folder / f"count_{tag}.log")
    if not wave.exists():
        raise RuntimeError(f"{deck} wrote no waveform")
    return wave, settle, settle + periods * ratio * period, text


def count_right(folder, ratio, fin_mhz, start=None):
    """True when every fb period holds exactly N input edges"""
    wave, begin, end, _ = simulate(folder, ratio, fin_mhz, start)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Take an fb with too few edges as a miscount, any other failure as an error
    try:
        count = measure("count", wave, "--ref-col", "0", "--col", "1",
                        "--threshold", str(vdd / 2), "--from", f"{begin:.6g}")
    except RuntimeError as error:
        if "too few edges" not in str(error):
            raise
        count = {"count_min": 0, "count_max": 0, "periods": 0}
    good = (count["count_min"] == ratio and count["count_max"] == ratio
            and count["periods"] >= COUNT_PERIODS - 1)
    return good, count, wave, begin, end


def run_counts(folder, fin_mhz):
    failed = 0
    power_mw = None
    for ratio in RATIOS:
        good, count, wave, begin, end = count_right(folder, ratio, fin_mhz)
        print(f"divider_count: N {ratio} counts {count['count_min']:g} to {count['count_max']:g}"
              f" over {count['periods']:g} periods, {'right' if good else 'WRONG'}", flush=True)
        failed += 0 if good else 1
        if ratio == POWER_RATIO:
            vdd = float(os.environ["SIGNOFF_VDD"])
            power_mw = measure("power", wave, "--col", "2", "--vdd", str(vdd),
                               "--from", f"{begin:.6g}", "--to", f"{end:.6g}")["power_mw"]
    print(f"count_ok = {1 if failed == 0 else 0}")
    print(f"n_failed = {failed}")
    print(f"f_in_mhz = {fin_mhz:g}")
    print(f"power_mw = {power_mw:.4f}")


def run_starts(folder, fin_mhz):
    failed = 0
    for ratio in (13, 19):
        for start in STARTS:
            good, count, *_ = count_right(folder, ratio, fin_mhz, start)
            print(f"divider_count: N {ratio} from {start} counts {count['count_min']:g}"
                  f" to {count['count_max']:g}, {'right' if good else 'WRONG'}", flush=True)
            failed += 0 if good else 1
    print(f"start_ok = {1 if failed == 0 else 0}")
    print(f"start_failed = {failed}")


def run_sweep(folder, low_mhz, high_mhz, resolution_mhz):
    for ratio in (13, 19):
        works, fails = low_mhz, high_mhz
        good, *_ = count_right(folder, ratio, works)
        if not good:
            raise RuntimeError(f"N {ratio} miscounts already at {works:g} MHz")
        while fails - works > resolution_mhz:
            middle = round((works + fails) / 2)
            good, *_ = count_right(folder, ratio, middle)
            print(f"divider_count: N {ratio} at {middle:g} MHz {'right' if good else 'WRONG'}", flush=True)
            if good:
                works = middle
            else:
                fails = middle
        print(f"f_max_n{ratio}_mhz = {works:g}")


def meas_values(text):
    """Values printed by ngspice meas lines"""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_behavioural(folder, fin_mhz):
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the fitted output delays
    model = BEHAVIOURAL_MODEL.read_text()
    fitted_delays = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"fb_{edge}_delay=([0-9.]+)p", model)
        if not match:
            raise RuntimeError(f"no fb_{edge}_delay default in {BEHAVIOURAL_MODEL}")
        fitted_delays[edge] = float(match.group(1))

    # Compare edges and duty at both ends of the range
    worst = {"rise": 0.0, "fall": 0.0}
    errors_n19 = {}
    for ratio in (19, 13):
        wave, begin, _, log = simulate(folder, ratio, fin_mhz, start="zeros", behavioural=True)
        edges = meas_values(log)
        for edge in ("rise", "fall"):
            delay = edges[f"transistor_{edge}"] - edges[f"input_{edge}"]
            error = edges[f"fitted_{edge}"] - edges[f"transistor_{edge}"]
            if abs(error) > 0.5e-6 / fin_mhz:
                raise RuntimeError(f"N {ratio}: behavioural fb {edge} is out of step by {error * 1e12:.0f} ps")
            print(f"divider_count: N {ratio} fb {edge} {delay * 1e12:.1f} ps after ckin,"
                  f" behavioural {error * 1e12:+.1f} ps", flush=True)
            if abs(error) > abs(worst[edge]):
                worst[edge] = error
            if ratio == 19:
                errors_n19[edge] = error
                print(f"fb_delay_{edge}_ps = {delay * 1e12:.1f}")
        for column, name in ((0, "fb"), (3, "behavioural")):
            duty = measure("duty", wave, "--col", str(column), "--threshold", str(vdd / 2),
                           "--from", f"{begin:.6g}")["duty_mean_pct"]
            print(f"{name}_duty_n{ratio}_pct = {duty:.2f}")
    print(f"behavioural_rise_error_ps = {worst['rise'] * 1e12:.1f}")
    print(f"behavioural_fall_error_ps = {worst['fall'] * 1e12:.1f}")

    # Give the output delays that fit this corner at N = 19
    for edge in ("rise", "fall"):
        fitted = fitted_delays[edge] - errors_n19[edge] * 1e12
        print(f"fit_fb_{edge}_delay_ps = {fitted:.1f}")


def dco_top_mhz():
    # Measure the DCO's top band at code 255 at this corner, with the tuning bench's circuit.
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_tune"))
    import dcobench
    settings = dcobench.environment()
    top = dcobench.point(settings, 63, 255, "dco_top")
    dcobench.run_points(settings, [top], "Top band", 1)
    return dcobench.frequency_mhz(top)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dco-top", action="store_true",
                        help="count at 1.1 times the DCO's top frequency at this corner")
    parser.add_argument("--fin-mhz", type=float, help="input frequency (default by corner)")
    parser.add_argument("--starts", action="store_true", help="count from set power-up states")
    parser.add_argument("--behavioural", action="store_true",
                        help="compare the behavioural divider's fb edges and duty")
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("LOW", "HIGH", "STEP"),
                        help="highest input frequency in MHz that still counts right")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/divider/count"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fin_mhz = arguments.fin_mhz or DEFAULT_FIN_MHZ.get(corner)
    if arguments.dco_top:
        try:
            top_mhz = dco_top_mhz()
        except (RuntimeError, KeyError, ValueError) as error:
            print(f"divider_count: {error}", file=sys.stderr)
            return 1
        print(f"dco_top_mhz = {top_mhz:.1f}")
        fin_mhz = 1.1 * top_mhz
    if fin_mhz is None:
        print(f"divider_count: corner {corner} needs --fin-mhz", file=sys.stderr)
        return 1
    print(f"divider_count: corner {corner}, {fin_mhz:g} MHz in", flush=True)

    try:
        if arguments.sweep:
            run_sweep(folder, *arguments.sweep)
        elif arguments.behavioural:
            run_behavioural(folder, fin_mhz)
        elif arguments.starts:
            run_starts(folder, fin_mhz)
        else:
            run_counts(folder, fin_mhz)
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"divider_count: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
