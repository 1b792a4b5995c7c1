#!/usr/bin/env python3
# Ring noise bench

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TARGET_HZ = 1187.5e6
SETTLE_STOP = 300e-9
SEARCH_STOP = 80e-9
SEARCH_FROM = 60e-9
CAPTURE_STOP = 130e-9
CAPTURE_FROM = 100e-9
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
UNIFORM_PHASES = 9
EDGE_PHASES = 8
WARM_CYCLES = 3
STEPS_PER_CYCLE = 1000
NOISE_SWEEP = "dec 4 1k 100meg"
HOLD_INDUCTANCE = "1e9"
NEGLIGIBLE = 1e-6
CHECK_CURRENT = 40e-6
CHECK_STEP = 4e-12
CHECK_CYCLES = 1200
CHECK_LAG = 8
NOISE_PARTS = ("id", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "1overf")
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"no such command|no such vector|is not a valid .* line|undefined parameter|unable to open|"
                      r"too (few|many) parameters for subcircuit", re.I | re.M)
CHECKING = "--check" in sys.argv[1:]


def say(text):
    print(f"ring_noise: {text}", flush=True)


def stop(text):
    print(f"ring_noise: stopped: {text}", flush=True)
    sys.exit(1)


# Take the corner and netlist from signoff
for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
    if not os.environ.get(name):
        stop(f"{name} is not set; run this bench through signoff sim")
ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TEMPERATURE_K = float(os.environ["SIGNOFF_TEMP"]) + 273.15
GCNOISE = os.environ.get("GCNOISE", str(ROOT / "build/cmake/pnoise/gcnoise"))
GCMEASURE = os.environ.get("GCMEASURE", str(ROOT / "build/cmake/measure/gcmeasure"))
for tool in (GCNOISE, GCMEASURE):
    if not os.access(tool, os.X_OK):
        stop(f"{tool} is missing; build the tools first (make tools)")


# Netlist reading

def subcircuits(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            found[words[1].lower()] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current["elements"].append(words)
    return found


def nodes_of(words):
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1] if words[0][0] in "Xx" else plain[:2]


def model_of(words):
    plain = [w for w in words[1:] if "=" not in w]
    return plain[-1].lower() if words[0][0] in "Xx" else ""


def capacitance(word):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)F?", word, re.I)
    if not match:
        stop(f"cannot read the capacitance {word}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}.get(match[2].lower(), 1.0)


def subcircuit_text(name, part, ports):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + [" ".join(w) for w in part["elements"]] + [f".ends {name}"])


# Simulation and measurement

def simulate(name, deck):
    path = RUN / f"{name}.sp"
    path.write_text(deck)
    log = RUN / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=RUN, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURES.search(text)
    if done.returncode != 0 or found:
        stop(f"ngspice failed on {name} ({found[0].strip() if found else f'exit code {done.returncode}'}); see {log}")
    return text


def read_columns(path):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        stop(f"{path} holds no data")
    return rows


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[i - 1] + before / (before - after) * (times[i] - times[i - 1]))
    return found


def interpolate(rows, column, time):
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if rows[middle][0] <= time else (low, middle)
    (t0, *v0), (t1, *v1) = rows[low], rows[high]
    return v0[column] + (v1[column] - v0[column]) * (time - t0) / (t1 - t0)


def tool(program, *arguments):
    done = subprocess.run([program, *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        stop(f"{Path(program).name} {arguments[0]} failed: {done.stderr.strip()}")
    return done.stdout


def figures(text):
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)", text)}


# Find the ring and its stages
netlist = subcircuits(Path(NETLIST).read_text())
if "dco_stage" not in netlist or "dco_core" not in netlist:
    stop("the netlist holds no dco_stage inside dco_core")
stage, core = netlist["dco_stage"], netlist["dco_core"]
for port in ("in", "out", "tap", "vdd", "vss"):
    if port not in stage["ports"]:
        stop(f"dco_stage has no port {port}")
instances = [words for words in core["elements"] if model_of(words) == "dco_stage"]
if len(instances) != 3:
    stop(f"dco_core holds {len(instances)} dco_stage instances, not 3")
connection = [dict(zip(stage["ports"], nodes_of(words))) for words in instances]

# Open the second stage and follow the ring from it
order = [1]
for _ in range(3):
    following = [i for i, c in enumerate(connection) if c["in"] == connection[order[-1]]["out"]]
    if len(following) != 1:
        stop("the three stages do not form one ring")
    order.append(following[0])
dut = connection[order[0]]
held_ports = [p for p in stage["ports"] if p not in ("in", "out", "tap", "vdd", "vss")]
internal = sorted({n for words in stage["elements"] for n in nodes_of(words)} - set(stage["ports"]) - {"0"})
wire = {}
for words in core["elements"]:
    if words[0][0] in "Cc":
        first, second = nodes_of(words)
        wire[first if second in ("vss", "0") else second] = capacitance(words[3])
say(f"opening {instances[order[0]][0]} ({dut['in']} to {dut['out']}), loaded by "
    f"{' and '.join(instances[i][0] for i in order[1:])} in turn, at {CORNER}")


def ring_net(net):
    return net if net in core["ports"] else f"xdco.{net}"


# Sort the stage's transistors by what drives their gates
transistors = []
for words in stage["elements"]:
    kind = re.match(r"sky130_fd_pr__([np])fet", model_of(words))
    if words[0][0] not in "Xx" or not kind:
        continue
    drain, gate, source, _ = nodes_of(words)
    if gate == "in":
        role = "inverter"
    elif gate in held_ports and "out" not in (drain, source) and "in" not in (drain, source):
        role = "starving"
    else:
        role = "other"
    transistors.append({"name": words[0].lower(), "model": model_of(words), "group": f"{role}_{kind[1]}"})
pulling = [t for t in transistors if t["group"].startswith("inverter")]
if {t["group"] for t in pulling} != {"inverter_n", "inverter_p"}:
    stop("dco_stage has no NMOS and PMOS driven from its input")

# Copy the output buffer, the taps' next stage, without its title line
buffers = subcircuits((ROOT / "spice/outbuf.spice").read_text().split("\n", 1)[1])
if "outbuf" not in buffers:
    stop("spice/outbuf.spice holds no outbuf")

PREAMBLE = f""".include "{HEADER}"
.include "{NETLIST}"
.options method=trap
{subcircuit_text("outbuf", buffers["outbuf"], buffers["outbuf"]["ports"])}
{subcircuit_text("ring_noise_stage", stage, stage["ports"] + internal)}
"""

SUPPLY = """* supply through the bond wire, with the top level's decoupling
Vsupply supply 0 {vdd}
Rsupply supply supply_wire 0.5
Lsupply supply_wire vdd 1n
Xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40
"""


def tap_loads(taps):
    lines = ["* taps into copies of the output buffer and 50 fF"]
    for i, tap in enumerate(taps):
        lines += [f"Xtap{i} {tap} tap_out{i} vdd 0 outbuf", f"Ctap{i} tap_out{i} 0 50f"]
    return "\n".join(lines)


# Whole ring with bias

def ring_deck(title, band, fine, stop_time, from_time, step, saved, preset=""):
    bits = {f"band{i}": band >> i & 1 for i in range(6)} | {f"fine{i}": fine >> i & 1 for i in range(8)}
    bits |= {"prop_w0": 0, "prop_w1": 1, "prop_up": 0}
    codes = "\n".join(f"V{name} {name}_source 0 {{{bit}*vdd}}\nR{name} {name}_source {name} 50" for name, bit in bits.items())
    ports = " ".join("0" if p == "vss" else p for p in core["ports"])
    return f"""ring_noise {title} at band {band} fine {fine}
{PREAMBLE}
{SUPPLY}
* codes and enable through 50 ohm
{codes}
Ven en_source 0 pwl(0 0 1n 0 1.1n {{vdd}})
Ren en_source en 50

* bias and ring
Xbias en iref_dco iref_dac vdd 0 bias
Xdco {ports} dco_core
{tap_loads(["ck0", "ck1", "ck2"])}
{preset}

.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {stop_time:.4g} {from_time:.4g} {step:.4g}
wrdata {title}.txt {" ".join(f"v({n})" for n in saved)}
.endc
.end
"""


# Settle the bias once and preset the slow reference nodes in every later run
# The fine DAC's reference gate takes over 100 ns to charge after enable, so each run would otherwise need as long.
slow = ["iref_dco", "iref_dac"]
say(f"settling bias and ring for {SETTLE_STOP * 1e9:.0f} ns")
simulate("settle", ring_deck("settle", 32, 128, SETTLE_STOP, 0.8 * SETTLE_STOP, 20e-12, slow))
settle = read_columns(RUN / "settle.txt")
drift = max(abs(settle[-1][i + 1] - settle[0][i + 1]) for i in range(len(slow)))
if drift > 2e-3:
    stop(f"the bias references still move {drift * 1e3:.1f} mV over the last {0.2 * SETTLE_STOP * 1e9:.0f} ns")
preset = ".ic " + " ".join(f"v({net})={settle[-1][i + 1]:.4f}" for i, net in enumerate(slow))
say(f"bias references settled: {preset[4:]}")


def ring_frequency(band, fine, title):
    simulate(title, ring_deck(title, band, fine, SEARCH_STOP, 0, 15e-12, [ring_net(dut["in"])], preset))
    found = figures(tool(GCMEASURE, "freq", RUN / f"{title}.txt", "--col", 0, "--threshold", VDD / 2, "--from", SEARCH_FROM))
    return found["freq_mhz"] * 1e6


# Search the band, then the fine code, and keep the setting nearest the target
say(f"searching band and fine code for {TARGET_HZ / 1e6:.1f} MHz")
tried = {}
band = fine = 0
for bit in reversed(range(6)):
    trial = band | 1 << bit
    tried[(trial, 128)] = frequency = ring_frequency(trial, 128, f"search_band{trial}")
    say(f"band {trial} fine 128: {frequency / 1e6:.1f} MHz")
    band = trial if frequency <= TARGET_HZ else band
for bit in reversed(range(8)):
    trial = fine | 1 << bit
    if (band, trial) not in tried:
        tried[(band, trial)] = ring_frequency(band, trial, f"search_fine{trial}")
    say(f"band {band} fine {trial}: {tried[(band, trial)] / 1e6:.1f} MHz")
    fine = trial if tried[(band, trial)] <= TARGET_HZ else fine
band, fine = min(tried, key=lambda key: abs(tried[key] - TARGET_HZ))

# Capture the settled ring
say(f"capturing the ring at band {band} fine {fine}, {CAPTURE_FROM * 1e9:.0f} to {CAPTURE_STOP * 1e9:.0f} ns")
rough = tried[(band, fine)]
copied = [dut["in"], dut["out"]] + [dut[p] for p in held_ports]
simulate("capture", ring_deck("capture", band, fine, CAPTURE_STOP, CAPTURE_FROM, 1 / rough / 200,
                              [ring_net(n) for n in copied], preset))
ring = read_columns(RUN / "capture.txt")
ring_times = [row[0] for row in ring]
rises = crossings(ring_times, [row[1] for row in ring], VDD / 2, True)
if len(rises) < 14:
    stop("the ring did not oscillate in the capture run")
periods = [b - a for a, b in zip(rises[-13:], rises[-12:])]
if max(periods) - min(periods) > 1e-3 * periods[-1]:
    stop(f"the ring has not settled: its last 12 periods span {(max(periods) - min(periods)) * 1e12:.2f} ps")
measured = figures(tool(GCMEASURE, "freq", RUN / "capture.txt", "--col", 0, "--threshold", VDD / 2))
start, end = rises[-2], rises[-1]
period = end - start
f_osc = 1 / period
say(f"ring runs at {measured['freq_mhz']:.2f} MHz, copied cycle {period * 1e12:.2f} ps")


# Copy one cycle of a ring net as a repeating source
def one_cycle(column):
    points = [(0.0, interpolate(ring, column, start))]
    points += [(row[0] - start, row[column + 1]) for row in ring if start < row[0] < end]
    points.append((period, points[0][1]))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ") r=0"


drive = {net: one_cycle(i) for i, net in enumerate(copied)}

# Place the kick phases evenly, and densely over both output edges
output_times, output_values = zip(*drive[dut["out"]])
phases = [period * (i + 0.5) / UNIFORM_PHASES for i in range(UNIFORM_PHASES)]
for rising in (True, False):
    low = crossings(output_times, output_values, (0.1 if rising else 0.9) * VDD, rising)
    high = crossings(output_times, output_values, (0.9 if rising else 0.1) * VDD, rising)
    if not low or not high:
        stop("the stage output has no whole edge in the copied cycle")
    first = low[0]
    last = high[0] if high[0] > first else high[0] + period
    margin = 0.25 * (last - first)
    phases += [(first - margin + (last - first + 2 * margin) * i / (EDGE_PHASES - 1)) % period for i in range(EDGE_PHASES)]
phases.sort()
phases = [p for i, p in enumerate(phases) if i == 0 or p - phases[i - 1] > 1e-12]
say(f"{len(phases)} kick phases and bias points over the cycle")


# Opened stage, driven by copies of its input and bias, loaded by the rest of the ring in a line

def stage_line(name, net_in, net_out, tap, opened):
    nets = {"in": net_in, "out": net_out, "tap": tap, "vdd": "vdd", "vss": "0"} | {p: f"hold_{p}" for p in held_ports}
    ports = [nets[p] for p in stage["ports"]]
    if opened:
        return f"{name} {' '.join(ports + [f'dut_{n}' for n in internal])} ring_noise_stage"
    return f"{name} {' '.join(ports)} dco_stage"


def line(count):
    lines = [stage_line("Xdut", "drive", "line1", "tap1", True)]
    lines += [stage_line(f"Xload{i}", f"line{i}", f"line{i + 1}", f"tap{i + 1}", False) for i in range(1, count)]
    for i in range(1, count + 1):
        ring_name = connection[order[(i - 1) % 3]]["out"]
        if ring_name in wire:
            lines.append(f"Cw_line{i} line{i} 0 {wire[ring_name] * 1e15:.4g}f")
    return "\n".join(lines + [tap_loads([f"tap{i}" for i in range(1, count + 1)])])


kick_runs = []
for j, phase in enumerate(phases):
    for k, charge in enumerate((KICK_CHARGE, -KICK_CHARGE)):
        cycle = WARM_CYCLES + 2 * (2 * j + k)
        kick_runs.append((cycle * period + phase - KICK_WIDTH / 2, charge, phase))
(RUN / "kicks.txt").write_text("".join(f"{t:.9e} {q:.6e} {p:.9e}\n" for t, q, p in kick_runs))
line_cycles = WARM_CYCLES + 4 * len(phases) + 2
bias_nets = ["line1", "line2", "drive", "vdd"] + [f"dut_{n}" for n in internal] + [f"hold_{p}" for p in held_ports]


def line_deck(title, cycles, from_cycle, saved, kicked):
    kick = ""
    if kicked:
        peak = KICK_CHARGE / (0.75 * KICK_WIDTH)
        points = ["0 0"]
        for begin, charge, _ in kick_runs:
            for offset, share in ((0, 0), (0.25, 1), (0.75, 1), (1, 0)):
                points.append(f"{begin + offset * KICK_WIDTH:.9e} {share * (peak if charge > 0 else -peak):.6e}")
        kick = "* charge kicks into the stage output\nIkick 0 line1 pwl(" + " ".join(points) + ")"
    sources = [f"Vdrive drive 0 {pwl(drive[dut['in']])}"] + [f"Vhold_{p} hold_{p} 0 {pwl(drive[dut[p]])}" for p in held_ports]
    step = period / STEPS_PER_CYCLE
    return f"""ring_noise {title}
{PREAMBLE}
{SUPPLY}
* copied input and bias
{chr(10).join(sources)}

* opened stage and the next three
{line(4)}
{kick}

.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {cycles * period:.6g} {from_cycle * period:.6g} {step:.4g}
wrdata {title}.txt {" ".join(f"v({n})" for n in saved)}
.endc
.end
"""


say(f"running the opened stage for {line_cycles} cycles, with and without {len(kick_runs)} kicks of "
    f"+-{KICK_CHARGE * 1e15:.2f} fC")
decks = [("line_reference", line_deck("line_reference", line_cycles, 0, ["line1", "line2", "line3"], False)),
         ("line_kicked", line_deck("line_kicked", line_cycles, 0, ["line1", "line2", "line3"], True)),
         ("line_bias", line_deck("line_bias", WARM_CYCLES + 2, WARM_CYCLES, bias_nets, False))]
with ThreadPoolExecutor(2) as pool:
    list(pool.map(lambda job: simulate(*job), decks))


# Read the edge sensitivity two stages downstream, where a kick has become a plain time shift
# Only the most-moved edge counts. With the input held to its copied timing, the next few edges move
# back by part of the shift, which a ring does not do because its input moves with the edge; summing them
# read the closed ring's sensitivity about 35 % low.
def sensitivity(column, edges="largest"):
    text = tool(GCNOISE, "sensitivity", "--reference", RUN / "line_reference.txt", "--kicked", RUN / "line_kicked.txt",
                "--schedule", RUN / "kicks.txt", "--col", column, "--threshold", VDD / 2, "--edges", edges,
                "--window", 1.5 * period, "--max-shift", 0.05 * period)
    return [(float(a), float(b)) for a, b in re.findall(r"(?m)^kick (\S+) (\S+)", text)], figures(text)


kicks, quality = sensitivity(2)
nearer = [sensitivity(column)[0] for column in (0, 1)] + [sensitivity(2, "sum")[0]]
if len(kicks) != len(phases):
    stop(f"gcnoise gave {len(kicks)} sensitivities for {len(phases)} phases")
say("edge sensitivity in ps/fC: phase, most-moved edge one, two and three outputs down the line "
    "(the third is used), and the third summed over its moved edges")
for (phase, value), (_, own), (_, next_one), (_, summed) in zip(kicks, *nearer):
    say(f"  {phase * 1e12:7.1f} ps  {own * 1e-3:7.3f} {next_one * 1e-3:7.3f} {value * 1e-3:7.3f}   {summed * 1e-3:7.3f}")
say(f"largest kick shift {quality['kick_shift_max_ps']:.3f} ps, largest even part {quality['kick_even_part_max_ps']:.4f} ps")

# Freeze the bias points from a settled cycle of the bias run
bias = read_columns(RUN / "line_bias.txt")
settled = (WARM_CYCLES + 1) * period
points = [{name: interpolate(bias, i, settled + phase) for i, name in enumerate(bias_nets)} for phase in phases]
output = [p["line1"] for p in points]


def nearest_crossing(falling):
    moving = [j for j in range(len(points)) if (output[j - 1] > output[j]) == falling]
    return min(moving, key=lambda j: abs(output[j] - VDD / 2))


falling_point, rising_point = nearest_crossing(True), nearest_crossing(False)
say(f"mid-supply points: falling at {phases[falling_point] * 1e12:.1f} ps ({output[falling_point]:.2f} V), "
    f"rising at {phases[rising_point] * 1e12:.1f} ps ({output[rising_point]:.2f} V)")

# Run .noise at every bias point, each node held there through a large inductor
say(f".noise of {len(transistors)} transistors at {len(points)} frozen bias points, sparse solver")
held = ["Vdrive drive 0 dc 0", "Vrail vdd 0 dc {vdd}"] + [f"Vhold_{p} hold_{p} 0 dc 0" for p in held_ports]
frozen = ["line1", "line2"] + [f"dut_{n}" for n in internal]
for net in frozen:
    held += [f"Lfreeze_{net} {net} freeze_{net} {HOLD_INDUCTANCE}", f"Vfreeze_{net} freeze_{net} 0 dc 0"]
vectors = [f"onoise.m.xdut.{t['name']}.m{t['model']}.{part}" for t in transistors for part in NOISE_PARTS]
control = ["set num_threads=1", "set sqrnoise", "set wr_singlescale"]
for j, point in enumerate(points):
    control += [f"alter vdrive dc={point['drive']:.6f}", f"alter vrail dc={point['vdd']:.6f}"]
    control += [f"alter vhold_{p} dc={point[f'hold_{p}']:.6f}" for p in held_ports]
    control += [f"alter vfreeze_{n} dc={point[n]:.6f}" for n in frozen]
    control += [f"noise v(line1) iprobe {NOISE_SWEEP} 1", f"setplot noise{2 * j + 1}",
                f"wrdata noise_point{j}.txt onoise_spectrum inoise_spectrum {' '.join(vectors)}"]
    if j in (falling_point, rising_point):
        control += [f"echo crossing point {j}"] + [f"print @m.xdut.{t['name']}.m{t['model']}[id]" for t in pulling]
noise_log = simulate("noise", f"""ring_noise frozen bias points
{PREAMBLE}.options sparse

* held nodes
{chr(10).join(held)}
Iprobe 0 line1 dc 0 ac 1

* opened stage and its load
{stage_line("Xdut", "drive", "line1", "tap1", True)}
{stage_line("Xload1", "line1", "line2", "tap2", False)}
Cw_line1 line1 0 {wire.get(dut["out"], 0) * 1e15:.4g}f

.control
{chr(10).join(control)}
.endc
.end
""")

# Read the pulling device's drain current at each crossing
current = {}
for j, side in ((falling_point, "n"), (rising_point, "p")):
    block = re.search(rf"(?s)crossing point {j}\n(.*?)(?:crossing point|\Z)", noise_log)
    values = dict(re.findall(r"(?m)^@m\.xdut\.(\w+)\.\S+\[id\] = (\S+)", block[1] if block else ""))
    if len(values) != len(pulling):
        stop(f"no drain currents printed at point {j}")
    current[j] = sum(abs(float(values[t["name"]])) for t in pulling if t["group"].endswith(side))

# Refer each device's output noise to a current into the stage output
grid, spectra = None, {}
for j in range(len(points)):
    rows = read_columns(RUN / f"noise_point{j}.txt")
    if grid is None:
        grid = [row[0] for row in rows]
    if [row[0] for row in rows] != grid or any(len(row) != 3 + len(vectors) for row in rows):
        stop(f"noise point {j} has another grid or vector count")
    for index, transistor in enumerate(transistors):
        for kind, parts in (("thermal", slice(0, len(NOISE_PARTS) - 1)), ("flicker", slice(len(NOISE_PARTS) - 1, None))):
            values = []
            for row in rows:
                if row[1] <= 0:
                    stop(f"zero output noise at point {j}")
                share = row[3 + index * len(NOISE_PARTS):3 + (index + 1) * len(NOISE_PARTS)][parts]
                values.append(max(sum(share), 0.0) * row[2] / row[1])
            spectra[(j, transistor["name"], kind)] = values

# Drop devices whose noise never comes near the largest
largest = max(max(v) for v in spectra.values())
kept = [t for t in transistors if any(max(spectra[(j, t["name"], k)]) > NEGLIGIBLE * largest
                                      for j in range(len(points)) for k in ("thermal", "flicker"))]
say(f"{len(kept)} of {len(transistors)} transistors reach {NEGLIGIBLE:g} of the largest noise: "
    + ", ".join(t["name"] for t in kept))

# Write the case for gcnoise
case = [f"# Ring stage noise at {CORNER} (schematic), band {band}, fine {fine}, {f_osc / 1e6:.2f} MHz.",
        "# Written by benches/ring_noise/run.py from its own simulations; not edited by hand.",
        "format gcnoise-case 1", f"oscillation_hz {f_osc:.9e}", "stages 3", f"supply_v {VDD}",
        f"temperature_k {TEMPERATURE_K:.2f}", "frequency_hz " + " ".join(f"{f:.6e}" for f in grid)]
case += [f"kick {p:.9e} {s:.6e}" for p, s in kicks]
case += [f"point {j} {p:.9e}" for j, p in enumerate(phases)]
case += [f"noise {j} xdut.{t['name']} {t['group']} {kind} " + " ".join(f"{v:.4e}" for v in spectra[(j, t["name"], kind)])
         for j in range(len(points)) for t in kept for kind in ("thermal", "flicker")]
case += [f"crossing falling {falling_point} {current[falling_point]:.6e}",
         f"crossing rising {rising_point} {current[rising_point]:.6e}"]
case_path = RUN / f"ring_{CORNER}.case"
case_path.write_text("\n".join(case) + "\n")
say(f"wrote {case_path}")

# Print the estimate
say("phase noise and random jitter, estimates from the schematic by the delay-line relation")
print(tool(GCNOISE, "estimate", case_path), end="")
print(f"ring_mhz = {measured['freq_mhz']:.2f} MHz, whole ring at band {band} fine {fine} (schematic)")
print(f"band_code = {band}\nfine_code = {fine}", flush=True)


# Check the estimator on a free-running ring with seeded white current noise on its nodes
# The same stages are closed into a ring at the copied bias, and the estimator gets the injected
# noise as its only source, so the two jitters per cycle must agree.
if CHECKING:
    density = 2 * CHECK_CURRENT ** 2 * CHECK_STEP
    say(f"check: {CHECK_CURRENT * 1e6:.0f} uA rms white noise held for {CHECK_STEP * 1e12:.0f} ps on each ring node "
        f"({density:.3e} A^2/Hz one-sided), {CHECK_CYCLES} cycles")
    check_case = [line for line in case if not line.startswith(("noise ", "# "))]
    check_case[:0] = [f"# Injected white noise check at {CORNER} (schematic), band {band}, fine {fine}.",
                      "# Written by benches/ring_noise/run.py --check from its own simulations; not edited by hand."]
    flat = " ".join(f"{density:.6e}" for _ in grid)
    check_case += [f"noise {j} injected injected_n thermal {flat}" for j in range(len(points))]

    # Close the stages into a ring at the mean of the copied bias
    nets = {connection[i]["out"]: f"ring{i}" for i in range(3)}
    mean = {p: sum(v for _, v in drive[dut[p]][:-1]) / (len(drive[dut[p]]) - 1) for p in held_ports}
    lines = [f"Vhold_{p} hold_{p} 0 dc {mean[p]:.6f}" for p in held_ports]
    for i in range(3):
        ports = {"in": nets[connection[i]["in"]], "out": f"ring{i}", "tap": f"tap{i}", "vdd": "vdd", "vss": "0"}
        ports |= {p: f"hold_{p}" for p in held_ports}
        lines.append(f"Xring{i} {' '.join(ports[p] for p in stage['ports'])} dco_stage")
        if connection[i]["out"] in wire:
            lines.append(f"Cw_ring{i} ring{i} 0 {wire[connection[i]['out']] * 1e15:.4g}f")
        lines.append(f"Inoise{i} 0 ring{i} dc 0 trrandom(2 {CHECK_STEP:.4g} 0 {CHECK_CURRENT:.4g} 0)")
    observed = nets[dut["out"]]
    begin = 50 * period
    simulate("check_ring", f"""ring_noise free-running ring with injected noise
{PREAMBLE}
{SUPPLY}
* stages closed into a ring, each node with seeded white current noise
{chr(10).join(lines)}
{tap_loads(["tap0", "tap1", "tap2"])}
.ic v(ring0)=0 v(ring1)={{vdd}} v(ring2)=0

.control
set num_threads=1
set wr_singlescale
tran {CHECK_STEP:.4g} {begin + CHECK_CYCLES * period:.6g} {begin:.6g} {CHECK_STEP:.4g}
wrdata check_ring.txt v({observed})
.endc
.end
""")
    measured_check = figures(tool(GCNOISE, "accumulation", RUN / "check_ring.txt", "--threshold", VDD / 2, "--lag", CHECK_LAG))
    check_case.append(f"measured_cycle_jitter_s {measured_check['cycle_jitter_fs'] * 1e-15:.6e}")
    check_path = RUN / f"ring_{CORNER}_check.case"
    check_path.write_text("\n".join(check_case) + "\n")
    predicted = figures(tool(GCNOISE, "estimate", check_path))["cycle_jitter_thermal_fs"]
    error = 100 * (predicted / measured_check["cycle_jitter_fs"] - 1)
    say(f"wrote {check_path}")
    print(f"check_ring_mhz = {1e6 / measured_check['period_ps']:.2f} MHz, free-running ring with injected noise")
    print(f"check_measured_fs = {measured_check['cycle_jitter_fs']:.2f} fs rms per cycle (transient with injected noise)")
    print(f"check_predicted_fs = {predicted:.2f} fs rms per cycle (estimator fed the injected noise)")
    print(f"check_error_pct = {error:.1f} %", flush=True)
