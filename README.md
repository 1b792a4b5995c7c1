# gatherclock

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 105 °C. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF. The oscillator is a three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC, the phase detector is a TSPC sampler with a retiming flop, and the proportional-integral loop filter with gear shifting is synthesisable SystemVerilog clocked by the reference.

```
 ref ──► bbpd ── early ──────────────► gc_logic (SystemVerilog, clk_ref)
          │  ▲ fb                        │ PI gears, lock detect, presets
          │  │                           │ band[5:0] fine[7:0] prop_w[1:0] prop_up
          ▼  │                           ▼
      clk_ref│        bias ──► dco_core: 3 starved stages, 6-bit MIM bands,
             │                 8-bit fine DAC, proportional cell, 3 taps
             │                   │ ck1            │ ck0          │ ck2
             └──── divider ◄─────┘                ▼              ▼
                  ÷4/5 TSPC + M/S counters     outbuf ─► out   equal load
                  ◄── msel s[1:0]
```

## Results

Every figure below comes from the schematic, ngspice on the hand-written transistor netlists with junction areas and estimated wire loads, since no block is drawn yet. No figure comes from the model yet. The loop's figures come from the closed loop on transistors with the logic co-simulated in Icarus. That run is noiseless, so its jitter is deterministic jitter only. The table is written by `scripts/results_table.py` from the logs of the sign-off run that it names, and a cell reads "not printed" where that run printed no such figure (the loop prints jitter, spur, duty and power only once it has locked by the bench's criterion).

<!-- results: written by scripts/results_table.py from a sign-off run; do not edit by hand -->

Run: CI sign-off, `.ci/run` on a clean clone of commit db431f5 on 2026-12-20 with an empty HOME (2598 s of wall time on 8 cores, 94.1 CPU-minutes in `make check`); later commits changed only this README and the table's generator, which writes the same table from that run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 0 at code 0 | 496.0 MHz | 368.8 MHz | 652.2 MHz | ≤ 812.5 MHz |
| Highest frequency, band 63 at code 255 | 2525.9 MHz | 1933.8 MHz | 3394.9 MHz | ≥ 1187.5 MHz |
| Least band overlap, share of the fine range | 0.467 | 0.304 | 0.567 | ≥ 0.25 |
| Largest band step | 4.55 % | 4.65 % | 4.62 % | ≤ 5 % (plan) |
| Fine step K_lsb/f at the middle band | 3.98e-04 | 3.15e-04 | 6.55e-04 | 3.1e-4 (plan) |
| DCO supply current at the middle band | 3.21 mA | 2.66 mA | 3.92 mA |  |
| Output duty under mismatch, 12 samples | 50.2 to 51.6 % | 49.2 to 50.8 % | 50.6 to 52.0 % | 45 to 55 % |
| Divider counts N = 13 to 19 at 1.1× the top frequency | 1 | 1 | 1 | 1 |
| Bias starts from slow and fast supply ramps | 1 | 1 | 1 | 1 |
| Closed loop: `locked` (bench criterion) | 1 | not printed | not printed | 1 |
| Closed loop: reference cycle at which `locked` rose | 102 | not printed | not printed |  |
| Closed loop: longest run of equal decisions, held window | 4 | not printed | not printed | ≤ 6 |
| Closed loop: phase drift of `fb` across the held window | 0.7 ps | not printed | not printed | ≤ 25 ps |
| Limit-cycle deterministic jitter | 16.2 ps | not printed | not printed | ≤ 25 ps |
| Reference spur | -84.0 dBc | not printed | not printed | ≤ -35 dBc |
| Output duty in lock | 50.7 to 50.8 % | not printed | not printed | 45 to 55 % |
| Power in lock | 7.29 mW | not printed | not printed | ≤ 14 mW (tt) |
| Closed loop: CPU minutes of the corner's command | 40.8 | not printed | not printed | 30 |

<!-- results end -->

The loop bench starts from a preset band and code in gear Kp = 2 with a 300 ps phase error, runs 180 reference cycles and judges the last 64. `locked` is 1 only when the logic's own `locked` is high through those 64 cycles, every cycle holds exactly N output edges and the total is N times the cycles, no run of more than 6 equal decisions falls in the window, and the phase of `fb` against `clk_ref` drifts by at most 25 ps across it. One such run cost 40.8 CPU-minutes at tt in the run above, over the 30 that a corner may take, so CI runs it at tt alone and the bench stops at ss and ff with that reason. There it runs from `make loop CORNER=ss` or `CORNER=ff`. Runs of 140 cycles made that way with `signoff sim` on the same netlists gave these results:

| Corner | `locked` rose at | Longest run | fb drift | DJ | Spur | Duty | Power | CPU |
|---|---|---|---|---|---|---|---|---|
| ss | never | 7 | -14.1 ps | not printed | not printed | not printed | not printed | 39.7 min |
| ff | cycle 70 | 5 | -4.3 ps | 30.7 ps | -73.2 dBc | 50.7 to 51.2 % | 8.25 mW | 40.7 min |

The ring's phase-noise estimate (`make ring_noise`) has not been run again on the current core, so no ring noise figure is given here.

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, Icarus Verilog, Verilator, and the sign-off command `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Both commands below first run `scripts/install_deps.sh`, which installs the Debian packages that the build uses (CMake, g++, GoogleTest, FFTW) when they are missing, and so needs root. The phase-noise plot also needs `gnuplot-nox`.

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the logic's co-simulation model, then runs the closed loop on transistors at tt and prints its figures (about 45 minutes of one core). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make check` | Runs the unit tests, the logic bench and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

One target runs each bench at one corner: `make dco_tune`, `make buffer`, `make divider`, `make bias`, `make bbpd`, `make ring_noise` and `make logic`. The benches that set no row of the specification (the phase detector's metastability search, the ring noise estimate and its check, and `make loop-behavioural`) are configured in `benches/characterisation.toml` and run only from these targets, not in CI. `make char` writes the kit's gm/ID and inverter delay tables to `build/char/`.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, which this project needs and does not contain. The locked limits are in `signoff/*.limits.toml` and are copied unchanged. The design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While rows are open, the verdict is `SIGNOFF OPEN` and every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `bias`, `dco_core`, `divider`, `bbpd`, `outbuf`, and `pll_top`, which wires them. `spice/behavioural/` holds the behavioural DCO and divider for settling runs. |
| `rtl/` | The loop logic, one module a file, and its Icarus bench in `rtl/tb/`. |
| `benches/` | ngspice decks and command benches, and the co-simulation wrapper in `benches/cosim/`. |
| `measure/` | The C++ waveform measurement tool `gcmeasure` with its tests. |
| `pnoise/` | The C++ ring phase-noise estimator `gcnoise` with its tests. |
| `char/` | The script that writes the device tables used for sizing. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | The design review table, the failure log and plots. |
