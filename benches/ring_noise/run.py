#!/usr/bin/env python3
# Ring noise bench

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringnoise  # noqa: E402
from ringnoise import BenchError, figures  # noqa: E402

CHECK_CURRENT = 40e-6
CHECK_STEP = 4e-12
CHECK_CYCLES = 1200
CHECK_LAG = 8


def say(text):
    print(f"ring_noise: {text}", flush=True)


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60.0


def check(bench):
    """Check the estimator on a free-running ring with seeded white current noise on its nodes"""
    # The same stages are closed into a ring at the copied bias, and the estimator gets the injected
    # noise as its only source, so the two jitters per cycle must agree.
    density = 2 * CHECK_CURRENT ** 2 * CHECK_STEP
    say(f"check: {CHECK_CURRENT * 1e6:.0f} uA rms white noise held for {CHECK_STEP * 1e12:.0f} ps on each ring node "
        f"({density:.3e} A^2/Hz one-sided), {CHECK_CYCLES} cycles")
    check_case = [line for line in bench.case if not line.startswith(("noise ", "# "))]
    check_case[:0] = [f"# Injected white noise check at {bench.corner} (schematic), band {bench.band}, fine {bench.fine}.",
                      "# Written by benches/ring_noise/run.py --check from its own simulations; not edited by hand."]
    flat = " ".join(f"{density:.6e}" for _ in bench.grid)
    check_case += [f"noise {j} injected injected_n thermal {flat}" for j in range(len(bench.phases))]

    # Close the stages into a ring at the mean of the copied bias
    connection, stage, dut, drive = bench.connection, bench.stage, bench.dut, bench.drive
    nets = {connection[i]["out"]: f"ring{i}" for i in range(3)}
    def mean(points):
        return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])) / points[-1][0]

    held = {p: mean(drive[dut[p]]) for p in bench.held_ports}
    lines = [f"Vhold_{p} hold_{p} 0 dc {held[p]:.6f}" for p in bench.held_ports]
    for i in range(3):
        ports = {"in": nets[connection[i]["in"]], "out": f"ring{i}", "tap": f"tap{i}", "vdd": "vdd", "vss": "0"}
        ports |= {p: f"hold_{p}" for p in bench.held_ports}
        lines.append(f"Xring{i} {' '.join(ports[p] for p in stage['ports'])} dco_stage")
        if connection[i]["out"] in bench.wire:
            lines.append(f"Cw_ring{i} ring{i} 0 {bench.wire[connection[i]['out']] * 1e15:.4g}f")
        lines.append(f"Inoise{i} 0 ring{i} dc 0 trrandom(2 {CHECK_STEP:.4g} 0 {CHECK_CURRENT:.4g} 0)")
    observed = nets[dut["out"]]
    begin = 50 * bench.period
    bench.simulate("check_ring", f"""ring_noise free-running ring with injected noise
{bench.preamble}
{bench.supply}
* stages closed into a ring, each node with seeded white current noise
{chr(10).join(lines)}
{bench.tap_loads(["tap0", "tap1", "tap2"])}
.ic v(ring0)=0 v(ring1)={{vdd}} v(ring2)=0

.control
set num_threads=1
set wr_singlescale
tran {CHECK_STEP:.4g} {begin + CHECK_CYCLES * bench.period:.6g} {begin:.6g} {CHECK_STEP:.4g}
wrdata check_ring.txt v({observed})
.endc
.end
""")
    measured = figures(bench.tool(bench.gcnoise, "accumulation", bench.folder / "check_ring.txt",
                                  "--threshold", bench.vdd / 2, "--lag", CHECK_LAG))
    check_case.append(f"measured_cycle_jitter_s {measured['cycle_jitter_fs'] * 1e-15:.6e}")
    check_path = bench.folder / f"ring_{bench.corner}_check.case"
    check_path.write_text("\n".join(check_case) + "\n")
    predicted = figures(bench.tool(bench.gcnoise, "estimate", check_path))["cycle_jitter_thermal_fs"]
    error = 100 * (predicted / measured["cycle_jitter_fs"] - 1)
    say(f"wrote {check_path}")
    print(f"check_ring_mhz = {1e6 / measured['period_ps']:.2f} MHz, free-running ring with injected noise")
    print(f"check_measured_fs = {measured['cycle_jitter_fs']:.2f} fs rms per cycle (transient with injected noise)")
    print(f"check_predicted_fs = {predicted:.2f} fs rms per cycle (estimator fed the injected noise)")
    print(f"check_error_pct = {error:.1f} %", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Ring phase noise and jitter, estimated by the delay-line relation")
    parser.add_argument("--check", action="store_true", help="also check the estimator against injected noise")
    parser.add_argument("--keys", action="store_true", help="print the loop model's noise keys at --band and --fine")
    parser.add_argument("--band", type=int, help="band code; with --fine, skip the search")
    parser.add_argument("--fine", type=int, help="fine code")
    parser.add_argument("--effort", choices=("keys", "full"), help="kick, step and .noise density "
                        "(default: keys with --keys, else full)")
    arguments = parser.parse_args()
    if (arguments.band is None) != (arguments.fine is None):
        parser.error("give --band and --fine together")
    if arguments.keys and arguments.band is None:
        parser.error("--keys needs --band and --fine")
    if arguments.band is not None and not (0 <= arguments.band < 64 and 0 <= arguments.fine < 256):
        parser.error("the band runs from 0 to 63 and the fine code from 0 to 255")
    chosen = arguments.effort or ("keys" if arguments.keys else "full")
    effort = ringnoise.KEYS if chosen == "keys" else ringnoise.FULL

    # Take the corner and netlist from signoff
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff sim")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    if arguments.keys:
        keys = ringnoise.noise_keys(header, netlist, corner, arguments.band, arguments.fine, folder, effort=effort)
        print(f"ring_cycle_jitter_s = {keys['ring_cycle_jitter_s']:.4e} s rms white period jitter a cycle "
              f"(estimate, schematic, band {arguments.band} fine {arguments.fine})")
        print(f"ring_flicker_pn_100k_dbc = {keys['ring_flicker_pn_100k_dbc']:.2f} dBc/Hz flicker part of L(f) "
              "at 100 kHz (estimate, schematic)")
        print(f"ref_jitter_s = {keys['ref_jitter_s']:.4e} s rms a reference edge "
              "(estimate, 50 ohm source noise at the pad)")
        print(f"ring_noise_cpu_min = {cpu_minutes():.2f} min", flush=True)
        return

    # Search the codes unless given, then capture the ring and open a stage
    bench = ringnoise.RingBench(header, netlist, corner, folder, effort)
    if arguments.band is None:
        band, fine = bench.search()
    else:
        band, fine = arguments.band, arguments.fine
    bench.capture(band, fine)
    bench.stage_case()

    # Print the estimate
    say("phase noise and random jitter, estimates from the schematic by the delay-line relation")
    print(bench.estimate(), end="")
    print(f"ring_mhz = {bench.measured_mhz:.2f} MHz, whole ring at band {band} fine {fine} (schematic)")
    print(f"band_code = {band}\nfine_code = {fine}", flush=True)
    if arguments.check:
        check(bench)
    print(f"ring_noise_cpu_min = {cpu_minutes():.2f} min", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"stopped: {error}")
        sys.exit(1)
