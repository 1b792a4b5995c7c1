"""DCO decks with codes driven by kit cells"""

import os
import pathlib
import resource
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "dco_tune"))
import dcobench  # noqa: E402

ROOT = dcobench.ROOT
CELLS = dcobench.CELLS
F_REF = 62.5e6
STEPS_PER_CYCLE = 50
CODE_EDGE = 100e-12

# Bands that the loop bench presets on the extracted core for each corner's target (N times 62.5 MHz),
# as its clean-clone CI run of 8b8f434 printed them, so that these benches read the core where the loop
# runs it
PRESET_BANDS = {"tt": 45, "ss": 53, "ff": 14}

SUPPLIES = """\
* supplies through package impedance, with damped decoupling
Vdco dco_source 0 {vdd}
Rdco dco_source dco_pin 0.5
Ldco dco_pin vdd_dco 1n
Cdco vdd_dco dco_decap 200p
Rdco_decap dco_decap 0 1
Vbias bias_source 0 {vdd}
Rbias bias_source bias_pin 0.5
Lbias bias_pin vdd_bias 1n
Cbias vdd_bias bias_decap 200p
Rbias_decap bias_decap 0 1
Vcells cells_source 0 {vdd}
Rcells cells_source cells_pin 0.5
Lcells cells_pin vdd_cells 1n
Ccells vdd_cells cells_decap 200p
Rcells_decap cells_decap 0 1
"""

CORE = """\
Xbias en fast iref_dco iref_dac vdd_bias 0 bias
Xdco en fast iref_dco iref_dac band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_w0 prop_w1 prop_w2 prop_w3 prop_up ck0 ck1 ck2 vdd_dco 0 dco_core

* next stages
Xload0 ck0 0 0 vdd_cells vdd_cells load0 sky130_fd_sc_hd__inv_2
Xload1 ck1 0 0 vdd_cells vdd_cells load1 sky130_fd_sc_hd__inv_2
Xload2 ck2 0 0 vdd_cells vdd_cells load2 sky130_fd_sc_hd__inv_2

* start the ring from one side
.ic v(xdco.node0)=0
"""


def settings():
    """Corner settings from signoff, with the corner's divide ratio and target"""
    corner = dcobench.environment()
    ratio = int(os.environ.get("SIGNOFF_NDIV", "0"))
    if not 13 <= ratio <= 19:
        raise RuntimeError(f"SIGNOFF_NDIV {ratio} is outside 13 to 19")
    corner["ndiv"] = ratio
    corner["target"] = ratio * F_REF
    if corner["corner"] not in PRESET_BANDS:
        raise RuntimeError(f"no preset band for corner {corner['corner']}")
    corner["band"] = PRESET_BANDS[corner["corner"]]
    return corner


def tie(name, level):
    """A static code pin tied through a kit tie cell"""
    spare = f"{name}_spare"
    pins = f"{name} {spare}" if level else f"{spare} {name}"
    return f"Xtie_{name} 0 0 vdd_cells vdd_cells {pins} sky130_fd_sc_hd__conb_1"


def stepped(name, before, after, when, vdd):
    """A code pin that steps at when, through a kit buffer as the logic drives it"""
    start, end = before * vdd, after * vdd
    return "\n".join([
        f"V{name} {name}_source 0 PWL(0 {start:.4g} {when:.6g} {start:.4g} "
        f"{when + CODE_EDGE:.6g} {end:.4g})",
        f"R{name} {name}_source {name}_logic 50",
        f"Xbuf_{name} {name}_logic 0 0 vdd_cells vdd_cells {name} sky130_fd_sc_hd__buf_1",
    ])


def drivers(before, after=None, when=0.0, vdd=1.8):
    """Every control pin: tied where it holds, buffered where it steps"""
    lines = ["* codes through kit cells"]
    for name in dcobench.CONTROLS:
        if after is not None and after[name] != before[name]:
            lines.append(stepped(name, before[name], after[name], when, vdd))
        else:
            lines.append(tie(name, before[name]))
    return "\n".join(lines)


def deck(title, corner, body, stop, step, wave, vectors):
    """A whole deck around one body, writing only the vectors named"""
    return "\n".join([
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {CELLS}",
        f".options {dcobench.SOLVER_OPTIONS} klu",
        "",
        SUPPLIES,
        body,
        "",
        f".save {' '.join(vectors)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {wave} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def max_step(frequency, steps=STEPS_PER_CYCLE):
    return 1.0 / (frequency * steps)


def cpu_seconds():
    """CPU time of every finished child so far"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figures(bench, corner, figures, started):
    """Print each figure, refusing one that is not a number, then the bench's wall time"""
    for name, value in figures.items():
        if value != value:
            raise RuntimeError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"{bench} {corner['corner']}: done in {time.time() - started:.0f} s", flush=True)


def run_bench(bench, main):
    """Run a bench's main, and fail with its name on any error it raises"""
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
