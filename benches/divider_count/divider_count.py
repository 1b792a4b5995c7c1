#!/usr/bin/env python3
"""Divider count bench"""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
GCMEASURE = pathlib.Path(os.environ.get("GCMEASURE", ROOT / "build/cmake/measure/gcmeasure"))
CELLS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DEFAULT_FIN_MHZ = {"tt": 1650, "ss": 1300, "ff": 2500}
RATIOS = range(13, 20)
POWER_RATIO = 19
SETTLE_PERIODS = 2
COUNT_PERIODS = 6
STEPS_PER_CYCLE = 50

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
{initial}
.control
set num_threads=1
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata {wave} v(fb) v(ckin) i(vdivider)
.endc
.end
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


def simulate(folder, ratio, fin_mhz, start=None, periods=COUNT_PERIODS):
    """Write and run one deck, return the wave file, the window and the log"""
    msel, s0, s1 = controls(ratio)

    # Name the files and time the run
    tag = f"n{ratio}_f{fin_mhz:g}" + (f"_{start}" if start else "")
    deck = folder / f"count_{tag}.sp"
    wave = folder / f"count_{tag}.txt"
    period = 1e-6 / fin_mhz
    settle = (SETTLE_PERIODS * ratio + 2) * period
    stop = settle + (periods + 1) * ratio * period
    step = period / STEPS_PER_CYCLE
    deck.write_text(DECK.format(
        ratio=ratio, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        cells=CELLS, fin_mhz=fin_mhz, msel=msel, s0=s0, s1=s1, initial=initial_lines(start),
        step=f"{step:.4g}", stop=f"{stop:.4g}", wave=wave))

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
