# Ring noise by the delay-line relation

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "spice/dco_core.spice"
TARGET_HZ = 1187.5e6
SEARCH_STOP = 60e-9
SEARCH_FROM = 30e-9
CAPTURE_STOP = 45e-9
CAPTURE_FROM = 25e-9
CAPTURE_STEP = 4e-12
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
WARM_CYCLES = 3
HOLD_INDUCTANCE = "1e9"
NEGLIGIBLE = 1e-6
BIAS_DRIFT = 2e-3
BOLTZMANN = 1.380649e-23
NOISE_PARTS = ("id", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "1overf")
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"no such command|no such vector|is not a valid .* line|undefined parameter|unable to open|"
                      r"too (few|many) parameters for subcircuit", re.I | re.M)

# Reference pin as the loop decks drive it: 50 ohm source, 150 ps edges, 300 fF of pad wiring
REFERENCE_EDGE_S = 150e-12
REFERENCE_PAD_F = 300e-15
REFERENCE_GATE_F = 5e-15


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Effort:
    name: str
    kicks: tuple  # phases spread evenly and phases over each output edge
    points: tuple  # bias points for .noise, placed alike
    steps_per_cycle: int
    noise_sweep: str
    drive_tolerance: float  # V a copied waveform may move when its samples are thinned, 0 to keep them all


# Keep the keys effort cheap in kicks and line steps, and dense in bias points
# The sensitivity is smooth over the cycle, so 16 even kicks at 250 steps a cycle read the white jitter
# within 1 % of 24 kicks or of 500 steps. Flicker adds in amplitude over the bias points and moved by
# 0.8 dB from 25 to 40 of them but only 0.1 dB from 40 to 77, and each point costs one small .noise run.
# Every sample of a copied waveform is a breakpoint of the line runs, so thinning them to 1 mV made those
# runs two to four times faster and moved the line's edges by at most 0.3 ps of a 1231 ps cycle at ff.
FULL = Effort("full", (9, 8), (9, 8), 1000, "dec 4 1k 100meg", 0.0)
KEYS = Effort("keys", (16, 0), (24, 8), 250, "dec 2 1k 100meg", 1e-3)


def tool_path(variable, relative):
    path = os.environ.get(variable, str(ROOT / relative))
    if not os.access(path, os.X_OK):
        raise BenchError(f"{path} is missing; build the tools first (make tools)")
    return path


def header_settings(header):
    """Supply and temperature that a signoff corner header sets"""
    text = Path(header).read_text()
    supply = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    temperature = re.search(r"(?im)^\.temp\s+([0-9.eE+-]+)\s*$", text)
    if not supply or not temperature:
        raise BenchError(f"{header} sets no .param vdd or no .temp")
    return float(supply[1]), float(temperature[1])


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
        raise BenchError(f"cannot read the capacitance {word}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}.get(match[2].lower(), 1.0)


def subcircuit_text(name, part, ports):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + [" ".join(w) for w in part["elements"]] + [f".ends {name}"])


# Waveforms

def read_columns(path):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} holds no data")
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


def thin(waveforms, tolerance):
    """Drop shared samples of waveforms on one time grid while straight lines stay within the tolerance"""
    count = len(waveforms[0])
    kept, start = [0], 0
    while start < count - 1:
        end = start + 1
        while end + 1 < count:
            trial = end + 1
            if any(abs(points[start][1] + (points[trial][1] - points[start][1]) * (points[k][0] - points[start][0])
                       / (points[trial][0] - points[start][0]) - points[k][1]) > tolerance
                   for points in waveforms for k in range(start + 1, trial)):
                break
            end = trial
        kept.append(end)
        start = end
    return [[points[k] for k in kept] for points in waveforms]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ") r=0"


def figures(text):
    found = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)", text):
        try:
            found[key] = float(value)
        except ValueError:
            raise BenchError(f"cannot read {key} = {value}") from None
    return found


class RingBench:
    """The bare ring at one corner, and its opened stage"""

    def __init__(self, header, netlist, corner, folder, effort=FULL, jobs=2, say=None):
        self.header, self.netlist = str(header), str(netlist)
        self.corner = getattr(corner, "name", corner)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.effort = effort
        self.jobs = max(1, min(2, jobs))
        self.say = say or (lambda text: print(f"ring_noise: {text}", flush=True))
        self.vdd, temperature = header_settings(header)
        self.temperature_k = temperature + 273.15
        self.gcnoise = tool_path("GCNOISE", "build/cmake/pnoise/gcnoise")
        self.gcmeasure = tool_path("GCMEASURE", "build/cmake/measure/gcmeasure")

        # Insist on signoff's ngspice settings
        # Without its HSPICE compatibility the kit's models read otherwise, and the ring ran 3.4 % fast.
        userinit = os.environ.get("SPICE_USERINIT_DIR")
        settings = Path(userinit or "/nonexistent") / ".spiceinit"
        if not userinit or not settings.is_file() or "ngbehavior=hsa" not in settings.read_text(errors="replace"):
            raise BenchError("SPICE_USERINIT_DIR names no .spiceinit with ngbehavior=hsa; run through signoff sim")
        self.read_ring()

    # Tools

    def simulate(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = FAILURES.search(text)
        if done.returncode != 0 or found:
            raise BenchError(f"ngspice failed on {name} "
                             f"({found[0].strip() if found else f'exit code {done.returncode}'}); see {log}")
        return text

    def simulate_all(self, decks):
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda job: self.simulate(*job), decks))

    def tool(self, program, *arguments):
        done = subprocess.run([program, *map(str, arguments)], capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"{Path(program).name} {arguments[0]} failed: {done.stderr.strip()}")
        return done.stdout

    # Find the ring and its stages

    def read_ring(self):
        netlist = subcircuits(Path(self.netlist).read_text())

        # A drawn core is flat, so its stages come from the schematic and each ring node's wiring, to
        # every other net, from the extraction.
        drawn = netlist.get("dco_core") if "dco_stage" not in netlist else None
        if drawn:
            netlist = subcircuits(SCHEMATIC.read_text().split("\n", 1)[1])
        if "dco_stage" not in netlist or "dco_core" not in netlist:
            raise BenchError("the netlist holds no dco_stage inside dco_core")
        stage, core = netlist["dco_stage"], netlist["dco_core"]
        for port in ("in", "out", "tap", "vdd", "vss"):
            if port not in stage["ports"]:
                raise BenchError(f"dco_stage has no port {port}")
        instances = [words for words in core["elements"] if model_of(words) == "dco_stage"]
        if len(instances) != 3:
            raise BenchError(f"dco_core holds {len(instances)} dco_stage instances, not 3")
        connection = [dict(zip(stage["ports"], nodes_of(words))) for words in instances]

        # Open the second stage and follow the ring from it
        order = [1]
        for _ in range(3):
            following = [i for i, c in enumerate(connection) if c["in"] == connection[order[-1]]["out"]]
            if len(following) != 1:
                raise BenchError("the three stages do not form one ring")
            order.append(following[0])
        self.stage, self.core, self.connection, self.order = stage, core, connection, order
        self.dut = connection[order[0]]
        self.held_ports = [p for p in stage["ports"] if p not in ("in", "out", "tap", "vdd", "vss")]
        self.internal = sorted({n for words in stage["elements"] for n in nodes_of(words)} - set(stage["ports"]) - {"0"})
        self.wire = {}
        for words in (drawn or core)["elements"]:
            if words[0][0] in "Cc":
                first, second = nodes_of(words)
                if drawn:
                    for node in (first, second):
                        self.wire[node] = self.wire.get(node, 0.0) + capacitance(words[3])
                else:
                    self.wire[first if second in ("vss", "0") else second] = capacitance(words[3])
        self.say(f"opening {instances[order[0]][0]} ({self.dut['in']} to {self.dut['out']}), loaded by "
                 f"{' and '.join(instances[i][0] for i in order[1:])} in turn, at {self.corner}")

        # Sort the stage's transistors by what drives their gates
        self.transistors = []
        for words in stage["elements"]:
            kind = re.match(r"sky130_fd_pr__([np])fet", model_of(words))
            if words[0][0] not in "Xx" or not kind:
                continue
            drain, gate, source, _ = nodes_of(words)
            if gate == "in":
                role = "inverter"
            elif gate in self.held_ports and "out" not in (drain, source) and "in" not in (drain, source):
                role = "starving"
            else:
                role = "other"
            self.transistors.append({"name": words[0].lower(), "model": model_of(words), "group": f"{role}_{kind[1]}"})
        self.pulling = [t for t in self.transistors if t["group"].startswith("inverter")]
        if {t["group"] for t in self.pulling} != {"inverter_n", "inverter_p"}:
            raise BenchError("dco_stage has no NMOS and PMOS driven from its input")

        # Copy the output buffer, the taps' next stage, without its title line
        buffers = subcircuits((ROOT / "spice/outbuf.spice").read_text().split("\n", 1)[1])
        if "outbuf" not in buffers:
            raise BenchError("spice/outbuf.spice holds no outbuf")
        self.preamble = f""".include "{self.header}"
.include "{self.netlist}"
.options method=trap bypass=0
{subcircuit_text("outbuf", buffers["outbuf"], buffers["outbuf"]["ports"])}
{subcircuit_text("ring_noise_stage", stage, stage["ports"] + self.internal)}
{subcircuit_text("dco_stage", stage, stage["ports"]) if drawn else ""}
"""

    def ring_net(self, net):
        return net if net in self.core["ports"] else f"xdco.{net}"

    # Whole ring with bias

    supply = """* supply through the bond wire, with the top level's decoupling
Vsupply supply 0 {vdd}
Rsupply supply supply_wire 0.5
Lsupply supply_wire vdd 1n
Xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40
"""

    @staticmethod
    def tap_loads(taps):
        lines = ["* taps into copies of the output buffer and 50 fF"]
        for i, tap in enumerate(taps):
            lines += [f"Xtap{i} {tap} tap_out{i} vdd 0 outbuf", f"Ctap{i} tap_out{i} 0 50f"]
        return "\n".join(lines)

    def ring_deck(self, title, band, fine, stop_time, from_time, step, saved, preset=""):
        bits = {f"band{i}": band >> i & 1 for i in range(6)} | {f"fine{i}": fine >> i & 1 for i in range(8)}
        bits |= {"prop_w0": 0, "prop_w1": 0, "prop_w2": 0, "prop_w3": 1, "prop_up": 0}
        codes = "\n".join(f"V{name} {name}_source 0 {{{bit}*vdd}}\nR{name} {name}_source {name} 50"
                          for name, bit in bits.items())
        ports = " ".join("0" if p == "vss" else p for p in self.core["ports"])
        return f"""ring_noise {title} at band {band} fine {fine}
{self.preamble}
.options klu
{self.supply}
* codes and enable through 50 ohm
{codes}
Ven en_source 0 {{vdd}}
Ren en_source en 50
Vfast fast_source 0 0
Rfast fast_source fast 50

* bias and ring
Xbias en fast iref_dco iref_dac vdd 0 bias
Xdco {ports} dco_core
{self.tap_loads(["ck0", "ck1", "ck2"])}
{preset}

.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {stop_time:.4g} {from_time:.4g} {step:.4g}
wrdata {title}.txt {" ".join(f"v({n})" for n in saved)}
.endc
.end
"""

    def start_state(self):
        # Hold two ring nodes apart in the operating point, which is solved with the bias enabled
        # The slow references then start where they settle with the ring running, whereas an enable
        # edge leaves the fine DAC's reference gate charging for over 100 ns.
        return f".ic v({self.ring_net(self.dut['in'])})=0 v({self.ring_net(self.dut['out'])})={{vdd}}"

    def ring_frequency(self, band, fine, title):
        self.simulate(title, self.ring_deck(title, band, fine, SEARCH_STOP, 0, 15e-12, [self.ring_net(self.dut["in"])],
                                            self.start_state()))
        found = figures(self.tool(self.gcmeasure, "freq", self.folder / f"{title}.txt", "--col", 0,
                                  "--threshold", self.vdd / 2, "--from", SEARCH_FROM))
        return found["freq_mhz"] * 1e6

    def search(self):
        """Search the band, then the fine code, and keep the setting nearest the target"""
        self.say(f"searching band and fine code for {TARGET_HZ / 1e6:.1f} MHz")
        tried = {}
        band = fine = 0
        for bit in reversed(range(6)):
            trial = band | 1 << bit
            tried[(trial, 128)] = frequency = self.ring_frequency(trial, 128, f"search_band{trial}")
            self.say(f"band {trial} fine 128: {frequency / 1e6:.1f} MHz")
            band = trial if frequency <= TARGET_HZ else band
        for bit in reversed(range(8)):
            trial = fine | 1 << bit
            if (band, trial) not in tried:
                tried[(band, trial)] = self.ring_frequency(band, trial, f"search_fine{trial}")
            self.say(f"band {band} fine {trial}: {tried[(band, trial)] / 1e6:.1f} MHz")
            fine = trial if tried[(band, trial)] <= TARGET_HZ else fine
        return min(tried, key=lambda key: abs(tried[key] - TARGET_HZ))

    def capture(self, band, fine):
        """Capture one settled cycle of the ring at a band and fine code"""
        self.band, self.fine = band, fine
        copied = [self.dut["in"], self.dut["out"]] + [self.dut[p] for p in self.held_ports]
        saved = [self.ring_net(n) for n in copied] + ["iref_dco", "iref_dac"]
        self.say(f"capturing the ring at band {band} fine {fine}, {CAPTURE_FROM * 1e9:.0f} to "
                 f"{CAPTURE_STOP * 1e9:.0f} ns")
        self.simulate("capture", self.ring_deck("capture", band, fine, CAPTURE_STOP, CAPTURE_FROM, CAPTURE_STEP, saved,
                                                self.start_state()))
        ring = read_columns(self.folder / "capture.txt")
        half = len(ring) // 2

        def mean(rows, column):
            return sum(row[column] for row in rows) / len(rows)

        drift = max(abs(mean(ring[half:], k) - mean(ring[:half], k)) for k in (-2, -1))
        if drift > BIAS_DRIFT:
            raise BenchError(f"the bias references drift {drift * 1e3:.2f} mV between the halves of the capture")
        ring = [row[:-2] for row in ring]
        times = [row[0] for row in ring]
        rises = crossings(times, [row[1] for row in ring], self.vdd / 2, True)
        if len(rises) < 14:
            raise BenchError("the ring did not oscillate in the capture run")
        periods = [b - a for a, b in zip(rises[-13:], rises[-12:])]
        if max(periods) - min(periods) > 1e-3 * periods[-1]:
            raise BenchError(f"the ring has not settled: its last 12 periods span "
                             f"{(max(periods) - min(periods)) * 1e12:.2f} ps")
        (self.folder / "capture_ring.txt").write_text("".join(f"{row[0]:.9e} {row[1]:.6e}\n" for row in ring))
        self.measured_mhz = figures(self.tool(self.gcmeasure, "freq", self.folder / "capture_ring.txt", "--col", 0,
                                              "--threshold", self.vdd / 2))["freq_mhz"]
        start, end = rises[-2], rises[-1]
        self.period = end - start
        self.f_osc = 1 / self.period
        self.say(f"ring runs at {self.measured_mhz:.2f} MHz, copied cycle {self.period * 1e12:.2f} ps")

        # Copy one cycle of each net as a repeating source
        def one_cycle(column):
            points = [(0.0, interpolate(ring, column, start))]
            points += [(row[0] - start, row[column + 1]) for row in ring if start < row[0] < end]
            points.append((self.period, points[0][1]))
            return points

        cycles = [one_cycle(i) for i in range(len(copied))]
        if self.effort.drive_tolerance > 0:
            cycles = thin(cycles, self.effort.drive_tolerance)
            self.say(f"copied cycle thinned to {len(cycles[0])} samples within "
                     f"{self.effort.drive_tolerance * 1e3:.1f} mV")
        self.drive = dict(zip(copied, cycles))

    def place_phases(self, uniform, count):
        """Place phases evenly, and densely over both output edges"""
        period, vdd = self.period, self.vdd
        output_times, output_values = zip(*self.drive[self.dut["out"]])
        phases = [period * (i + 0.5) / uniform for i in range(uniform)]
        for rising in (True, False) if count > 1 else ():
            low = crossings(output_times, output_values, (0.1 if rising else 0.9) * vdd, rising)
            high = crossings(output_times, output_values, (0.9 if rising else 0.1) * vdd, rising)
            if not low or not high:
                raise BenchError("the stage output has no whole edge in the copied cycle")
            first = low[0]
            last = high[0] if high[0] > first else high[0] + period
            margin = 0.25 * (last - first)
            phases += [(first - margin + (last - first + 2 * margin) * i / (count - 1)) % period for i in range(count)]
        phases.sort()
        return [p for i, p in enumerate(phases) if i == 0 or p - phases[i - 1] > 1e-12]

    # Opened stage, driven by copies of its input and bias, loaded by the rest of the ring in a line

    def stage_line(self, name, net_in, net_out, tap, opened):
        nets = {"in": net_in, "out": net_out, "tap": tap, "vdd": "vdd", "vss": "0"}
        nets |= {p: f"hold_{p}" for p in self.held_ports}
        ports = [nets[p] for p in self.stage["ports"]]
        if opened:
            return f"{name} {' '.join(ports + [f'dut_{n}' for n in self.internal])} ring_noise_stage"
        return f"{name} {' '.join(ports)} dco_stage"

    def line(self, count):
        lines = [self.stage_line("Xdut", "drive", "line1", "tap1", True)]
        lines += [self.stage_line(f"Xload{i}", f"line{i}", f"line{i + 1}", f"tap{i + 1}", False) for i in range(1, count)]
        for i in range(1, count + 1):
            ring_name = self.connection[self.order[(i - 1) % 3]]["out"]
            if ring_name in self.wire:
                lines.append(f"Cw_line{i} line{i} 0 {self.wire[ring_name] * 1e15:.4g}f")
        return "\n".join(lines + [self.tap_loads([f"tap{i}" for i in range(1, count + 1)])])

    def line_deck(self, title, cycles, from_cycle, saved, kicked):
        kick = ""
        if kicked:
            peak = KICK_CHARGE / (0.75 * KICK_WIDTH)
            points = ["0 0"]
            for begin, charge, _ in self.kick_runs:
                for offset, share in ((0, 0), (0.25, 1), (0.75, 1), (1, 0)):
                    points.append(f"{begin + offset * KICK_WIDTH:.9e} {share * (peak if charge > 0 else -peak):.6e}")
            kick = "* charge kicks into the stage output\nIkick 0 line1 pwl(" + " ".join(points) + ")"
        sources = [f"Vdrive drive 0 {pwl(self.drive[self.dut['in']])}"]
        sources += [f"Vhold_{p} hold_{p} 0 {pwl(self.drive[self.dut[p]])}" for p in self.held_ports]
        step = self.period / self.effort.steps_per_cycle
        return f"""ring_noise {title}
{self.preamble}
.options klu
{self.supply}
* copied input and bias
{chr(10).join(sources)}

* opened stage and the next three
{self.line(4)}
{kick}

.control
set num_threads=1
set wr_singlescale
tran {step:.4g} {cycles * self.period:.6g} {from_cycle * self.period:.6g} {step:.4g}
wrdata {title}.txt {" ".join(f"v({n})" for n in saved)}
.endc
.end
"""

    def kick_line(self):
        """Kick the opened stage at every phase with both signs, and keep one settled cycle's bias points"""
        period = self.period
        self.kick_runs = []
        for j, phase in enumerate(self.kick_phases):
            for k, charge in enumerate((KICK_CHARGE, -KICK_CHARGE)):
                cycle = WARM_CYCLES + 2 * (2 * j + k)
                self.kick_runs.append((cycle * period + phase - KICK_WIDTH / 2, charge, phase))
        (self.folder / "kicks.txt").write_text("".join(f"{t:.9e} {q:.6e} {p:.9e}\n" for t, q, p in self.kick_runs))
        line_cycles = WARM_CYCLES + 4 * len(self.kick_phases) + 2
        self.bias_nets = ["line1", "line2", "drive", "vdd"] + [f"dut_{n}" for n in self.internal]
        self.bias_nets += [f"hold_{p}" for p in self.held_ports]
        observed = ["line1", "line2", "line3"]
        self.say(f"running the opened stage for {line_cycles} cycles, with {len(self.kick_runs)} kicks of "
                 f"+-{KICK_CHARGE * 1e15:.2f} fC, at {self.effort.steps_per_cycle} steps a cycle")
        # Keep a whole unkicked run as the reference
        # A few cycles after its operating point the line still moves by a picosecond or two a cycle, which a
        # copy of one early cycle would read as part of each kick's shift.
        bias_run = self.line_deck("line_bias", WARM_CYCLES + 2, WARM_CYCLES, self.bias_nets, False)
        self.simulate_all([("line_reference", self.line_deck("line_reference", line_cycles, 0, observed, False)),
                           ("line_kicked", self.line_deck("line_kicked", line_cycles, 0, observed, True)),
                           ("line_bias", bias_run)])
        self.bias = read_columns(self.folder / "line_bias.txt")

    def sensitivity(self, column, edges="largest"):
        text = self.tool(self.gcnoise, "sensitivity", "--reference", self.folder / "line_reference.txt",
                         "--kicked", self.folder / "line_kicked.txt", "--schedule", self.folder / "kicks.txt",
                         "--col", column, "--threshold", self.vdd / 2, "--edges", edges,
                         "--window", 1.5 * self.period, "--max-shift", 0.05 * self.period)
        return [(float(a), float(b)) for a, b in re.findall(r"(?m)^kick (\S+) (\S+)", text)], figures(text)

    def read_sensitivity(self):
        """Read the edge sensitivity two stages downstream, where a kick has become a plain time shift"""
        # Only the most-moved edge counts. With the input held to its copied timing, the next few edges move
        # back by part of the shift, which a ring does not do because its input moves with the edge; summing them
        # read the closed ring's sensitivity about 35 % low.
        self.kicks, quality = self.sensitivity(2)
        if len(self.kicks) != len(self.kick_phases):
            raise BenchError(f"gcnoise gave {len(self.kicks)} sensitivities for {len(self.kick_phases)} phases")
        nearer = [self.sensitivity(column)[0] for column in (0, 1)] + [self.sensitivity(2, "sum")[0]]
        self.say("edge sensitivity in ps/fC: phase, most-moved edge one, two and three outputs down the line "
                 "(the third is used), and the third summed over its moved edges")
        for (phase, value), (_, own), (_, next_one), (_, summed) in zip(self.kicks, *nearer):
            self.say(f"  {phase * 1e12:7.1f} ps  {own * 1e-3:7.3f} {next_one * 1e-3:7.3f} {value * 1e-3:7.3f}   "
                     f"{summed * 1e-3:7.3f}")
        self.say(f"largest kick shift {quality['kick_shift_max_ps']:.3f} ps, "
                 f"largest even part {quality['kick_even_part_max_ps']:.4f} ps")

    def device_noise(self):
        """Run .noise at every bias point, each node held there through a large inductor"""
        period, bias = self.period, self.bias
        settled = (WARM_CYCLES + 1) * period
        points = [{name: interpolate(bias, i, settled + phase) for i, name in enumerate(self.bias_nets)}
                  for phase in self.phases]
        output = [p["line1"] for p in points]

        def nearest_crossing(falling):
            moving = [j for j in range(len(points)) if (output[j - 1] > output[j]) == falling]
            return min(moving, key=lambda j: abs(output[j] - self.vdd / 2))

        falling_point, rising_point = nearest_crossing(True), nearest_crossing(False)
        self.say(f"mid-supply points: falling at {self.phases[falling_point] * 1e12:.1f} ps "
                 f"({output[falling_point]:.2f} V), rising at {self.phases[rising_point] * 1e12:.1f} ps "
                 f"({output[rising_point]:.2f} V)")

        self.say(f".noise of {len(self.transistors)} transistors at {len(points)} frozen bias points, "
                 f"{self.effort.noise_sweep}, sparse solver")
        held = ["Vdrive drive 0 dc 0", "Vrail vdd 0 dc {vdd}"] + [f"Vhold_{p} hold_{p} 0 dc 0" for p in self.held_ports]
        frozen = ["line1", "line2"] + [f"dut_{n}" for n in self.internal]
        for net in frozen:
            held += [f"Lfreeze_{net} {net} freeze_{net} {HOLD_INDUCTANCE}", f"Vfreeze_{net} freeze_{net} 0 dc 0"]
        vectors = [f"onoise.m.xdut.{t['name']}.m{t['model']}.{part}" for t in self.transistors for part in NOISE_PARTS]
        control = ["set num_threads=1", "set sqrnoise", "set wr_singlescale"]
        for j, point in enumerate(points):
            control += [f"alter vdrive dc={point['drive']:.6f}", f"alter vrail dc={point['vdd']:.6f}"]
            control += [f"alter vhold_{p} dc={point[f'hold_{p}']:.6f}" for p in self.held_ports]
            control += [f"alter vfreeze_{n} dc={point[n]:.6f}" for n in frozen]
            control += [f"noise v(line1) iprobe {self.effort.noise_sweep} 1", f"setplot noise{2 * j + 1}",
                        f"wrdata noise_point{j}.txt onoise_spectrum inoise_spectrum {' '.join(vectors)}"]
            if j in (falling_point, rising_point):
                control += [f"echo crossing point {j}"]
                control += [f"print @m.xdut.{t['name']}.m{t['model']}[id]" for t in self.pulling]
        noise_log = self.simulate("noise", f"""ring_noise frozen bias points
{self.preamble}.options sparse

* held nodes
{chr(10).join(held)}
Iprobe 0 line1 dc 0 ac 1

* opened stage and its load
{self.stage_line("Xdut", "drive", "line1", "tap1", True)}
{self.stage_line("Xload1", "line1", "line2", "tap2", False)}
Cw_line1 line1 0 {self.wire.get(self.dut["out"], 0) * 1e15:.4g}f

.control
{chr(10).join(control)}
.endc
.end
""")

        # Read the pulling device's drain current at each crossing
        self.current = {}
        for j, side in ((falling_point, "n"), (rising_point, "p")):
            block = re.search(rf"(?s)crossing point {j}\n(.*?)(?:crossing point|\Z)", noise_log)
            values = dict(re.findall(r"(?m)^@m\.xdut\.(\w+)\.\S+\[id\] = (\S+)", block[1] if block else ""))
            if len(values) != len(self.pulling):
                raise BenchError(f"no drain currents printed at point {j}")
            self.current[j] = sum(abs(float(values[t["name"]])) for t in self.pulling if t["group"].endswith(side))
        self.crossing_points = falling_point, rising_point

        # Refer each device's output noise to a current into the stage output
        self.grid, self.spectra = None, {}
        for j in range(len(points)):
            rows = read_columns(self.folder / f"noise_point{j}.txt")
            if self.grid is None:
                self.grid = [row[0] for row in rows]
            if [row[0] for row in rows] != self.grid or any(len(row) != 3 + len(vectors) for row in rows):
                raise BenchError(f"noise point {j} has another grid or vector count")
            for index, transistor in enumerate(self.transistors):
                for kind, parts in (("thermal", slice(0, len(NOISE_PARTS) - 1)),
                                    ("flicker", slice(len(NOISE_PARTS) - 1, None))):
                    values = []
                    for row in rows:
                        if row[1] <= 0:
                            raise BenchError(f"zero output noise at point {j}")
                        share = row[3 + index * len(NOISE_PARTS):3 + (index + 1) * len(NOISE_PARTS)][parts]
                        values.append(max(sum(share), 0.0) * row[2] / row[1])
                    self.spectra[(j, transistor["name"], kind)] = values

    def write_case(self):
        """Write the stage case for gcnoise, without the devices whose noise never comes near the largest"""
        largest = max(max(v) for v in self.spectra.values())
        count = len(self.phases)
        kept = [t for t in self.transistors if any(max(self.spectra[(j, t["name"], k)]) > NEGLIGIBLE * largest
                                                   for j in range(count) for k in ("thermal", "flicker"))]
        self.say(f"{len(kept)} of {len(self.transistors)} transistors reach {NEGLIGIBLE:g} of the largest noise: "
                 + ", ".join(t["name"] for t in kept))
        falling_point, rising_point = self.crossing_points
        effort = "" if self.effort is FULL else f", {self.effort.name} effort"
        self.case = [f"# Ring stage noise at {self.corner} (schematic), band {self.band}, fine {self.fine}, "
                     f"{self.f_osc / 1e6:.2f} MHz{effort}.",
                     "# Written by benches/ring_noise/run.py from its own simulations; not edited by hand.",
                     "format gcnoise-case 1", f"oscillation_hz {self.f_osc:.9e}", "stages 3", f"supply_v {self.vdd}",
                     f"temperature_k {self.temperature_k:.2f}", "frequency_hz " + " ".join(f"{f:.6e}" for f in self.grid)]
        self.case += [f"kick {p:.9e} {s:.6e}" for p, s in self.kicks]
        self.case += [f"point {j} {p:.9e}" for j, p in enumerate(self.phases)]
        self.case += [f"noise {j} xdut.{t['name']} {t['group']} {kind} "
                      + " ".join(f"{v:.4e}" for v in self.spectra[(j, t["name"], kind)])
                      for j in range(count) for t in kept for kind in ("thermal", "flicker")]
        self.case += [f"crossing falling {falling_point} {self.current[falling_point]:.6e}",
                      f"crossing rising {rising_point} {self.current[rising_point]:.6e}"]
        self.case_path = self.folder / f"ring_{self.corner}.case"
        self.case_path.write_text("\n".join(self.case) + "\n")
        self.say(f"wrote {self.case_path}")
        return self.case_path

    def stage_case(self):
        """Kicks, bias points and device noise of the opened stage, after capture()"""
        self.kick_phases = self.place_phases(*self.effort.kicks)
        self.phases = self.place_phases(*self.effort.points)
        self.say(f"{len(self.kick_phases)} kick phases and {len(self.phases)} bias points over the cycle")
        self.kick_line()
        self.read_sensitivity()
        self.device_noise()
        return self.write_case()

    def estimate(self):
        return self.tool(self.gcnoise, "estimate", self.case_path)


def reference_jitter(temperature_k, vdd):
    """Timing noise of the reference edge at the pad, s rms, from the source resistance's thermal noise"""
    # The loop decks drive the pin from a noiseless 50 ohm source, so the only noise that reaches it is that
    # resistor's, low-passed by the pad: kT/C at the pad, read through the edge's slope at mid-supply. The
    # detector's input inverter adds device noise of its own, which is left out because it would need kick and
    # noise runs of its own. Both lie far below the ring's white jitter over one reference period (some 0.4 ps).
    pad = REFERENCE_PAD_F + REFERENCE_GATE_F
    slope = vdd / REFERENCE_EDGE_S
    return math.sqrt(BOLTZMANN * temperature_k / pad) / slope


def noise_keys(header, netlist, corner, band, fine, folder, jobs=2, effort=KEYS, say=None):
    """The loop model's three noise keys at one corner, estimates from the bare ring at a band and fine code

    ring_cycle_jitter_s is the white part of the period jitter a DCO cycle, and ring_flicker_pn_100k_dbc
    the flicker part of L(f) at 100 kHz, single-sideband. Raises BenchError on any failure."""
    bench = RingBench(header, netlist, corner, folder, effort, jobs, say)
    bench.capture(band, fine)
    bench.stage_case()
    found = figures(bench.estimate())

    # Take gcnoise's two-sided phase density as L(f), the single-sideband figure that the model takes
    # The model reads L as half the one-sided phase density, which the two-sided density is. For example
    # -72 dBc/Hz at 100 kHz gives the model's one-sided frequency noise 2 L f^2 = 1.26e3 Hz^2/Hz there.
    keys = {"ring_cycle_jitter_s": found.get("cycle_jitter_thermal_fs", math.nan) * 1e-15,
            "ring_flicker_pn_100k_dbc": found.get("pn_flicker_100k_dbc", math.nan),
            "ref_jitter_s": reference_jitter(bench.temperature_k, bench.vdd)}
    for key, value in keys.items():
        if not math.isfinite(value):
            raise BenchError(f"gcnoise gave no finite figure for {key}")
    if not keys["ring_cycle_jitter_s"] > 0 or not keys["ring_flicker_pn_100k_dbc"] < 0:
        raise BenchError(f"noise keys out of range: {keys}")
    keys_path = bench.folder / f"ring_{bench.corner}_keys.txt"
    keys_path.write_text(f"# ring at band {band} fine {fine}, {bench.measured_mhz:.2f} MHz (schematic)\n"
                         + "".join(f"{key} = {value:.6e}\n" for key, value in keys.items()))
    return keys
