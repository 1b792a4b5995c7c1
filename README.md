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

The table below gives every row of the specification and of the project's own, at each corner, from one sign-off run. Each row's description says where its figure comes from: the schematic (ngspice on the hand-written transistor netlists with junction areas and estimated wire loads, since no block is drawn yet), the transistor loop, or the C++ loop model. The loop runs are noiseless, so their jitter is deterministic jitter only. Random jitter and the loop bandwidth come from the model, with the ring's noise estimated from its simulated edge sensitivities and device noise, and are estimates. The table is written by `scripts/results_table.py` from the run's `spec/values.csv`, and a cell reads "no figure" where that run printed none (the loop prints jitter, spur, duty and power only once it has locked by the bench's criterion).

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

### The closed loop

A full transistor run of the loop from its presets to a held lock costs about 40 CPU-minutes a corner, over the 30 that a corner may take, so every corner uses the specification's two-run form, and each figure names its run.

1. The settling run is the C++ loop model, with the Verilated logic, from the preset band and code in gear Kp = 2 with a 300 ps phase error, for 400 reference cycles. It must raise `locked` and hold it for at least 64 cycles.
2. The transistor run is the whole top level on transistors with the logic co-simulated in Icarus, for 36 reference cycles. It starts on the lock point in tracking, with the integral's fraction set so that the proportional cell dithers about the target, and the reference steps 60 ps later at cycle 20.

The loop bench's `locked` is 1 when the settling run holds lock and the transistor run shows the lock before the step: exactly N output edges in every one of the 16 cycles from cycle 4 to the step and N times the cycles in all, no run of more than 6 equal decisions, and at most 25 ps of phase drift of `fb` against the reference pin. The recovery from the step must also have the right sign. Jitter, spur, duty and power are read from those 16 cycles.

Both runs of the two-run form use the same model parameter file. The loop bench measures every parameter at the corner: the oscillator table (anchored at the two codes that bracket the target in the loop deck itself), the proportional step, its lag, the carry kick, the divider's delay and duty, and the detector's offset. `agreement_pct` is the larger of two errors of the model against the transistors in their recovery from the same 60 ps reference step, each taken about its own mean phase before the step: the error in the slope of the recovery, fitted over the cycles before three quarters of the step are recovered, and the error in the cycle at which that happens.

The model bench (`model`) measures the same blocks, adds the ring's noise estimate, and prints the model's relock time over 64 start phases at N = 13, the corner's N and N = 19, its cold start through band and fine search, and its random jitter from 10 kHz to 30 MHz and bandwidth from a noisy run. The full transistor run is the make target `make loop-full`.

### Crossings

`make crossings` runs each block bench once at ss at -40 °C and 1.71 V and at ff at 105 °C and 1.71 V, where process and temperature pull against each other. It ran once on the schematic of commit 130d5a3, outside CI, with these results. Every check held except the band overlap at ff hot, which fell just short of the 0.25 that the corners hold. The loop was not run at the crossings.

| Figure | ss, -40 °C | ff, 105 °C, 1.71 V | Limit at the corners |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 | 306.3 MHz | 652.2 MHz | ≤ 812.5 MHz |
| Highest frequency, band 63 at code 255 | 2058.8 MHz | 2487.2 MHz | ≥ 1187.5 MHz |
| Least band overlap, share of the fine range | 0.499 | 0.247 (fails) | ≥ 0.25 |
| Largest band step | 5.75 % | 3.54 % | |
| Fine step K_lsb/f at the middle band | 6.37e-04 | 2.68e-04 | |
| Bias starts from slow and fast supply ramps | 1 | 1 | 1 |
| Divider counts N = 13 to 19 at 1.1× the top frequency | 1 | 1 | 1 |
| Phase detector senses early and late | 1, 1 | 1, 1 | 1 |
| Output duty, buffer bench without mismatch | 51.4 % | 51.7 % | 45 to 55 % |

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, Icarus Verilog, Verilator, and the sign-off command `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Both commands below first run `scripts/install_deps.sh`, which installs the Debian packages that the build uses (CMake, g++, GoogleTest, FFTW) when they are missing, and so needs root. The phase-noise plot also needs `gnuplot-nox`.

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the logic's co-simulation model, then runs the loop bench at tt: the block fits, the model's settling run and the 36-cycle transistor run, and prints its figures (about 15 CPU-minutes). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make check` | Runs the unit tests, the Icarus logic bench with the reset test's self check, and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

One target runs each bench at one corner: `make model`, `make dco_tune`, `make buffer`, `make divider`, `make bias`, `make bbpd`, `make ring_noise` and `make logic`. `make loop-full` runs the whole transistor loop from its presets to 64 held cycles (about 40 CPU-minutes a corner), and `make crossings` runs each block bench once at ss at -40 °C and at ff at 105 °C and 1.71 V. The benches that set no row of the specification (the full loop, the phase detector's metastability search, the ring noise estimate and its check, and `make loop-behavioural`) are configured in `benches/characterisation.toml` and run only from these targets, not in CI. `make char` writes the kit's gm/ID and inverter delay tables to `build/char/`.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, which this project needs and does not contain. The locked limits are in `signoff/*.limits.toml` and are copied unchanged. The design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While rows are open, the verdict is `SIGNOFF OPEN` and every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `bias`, `dco_core`, `divider`, `bbpd`, `outbuf`, and `pll_top`, which wires them. `spice/behavioural/` holds the behavioural DCO and divider for settling runs. |
| `rtl/` | The loop logic, one module a file, and its Icarus bench and reset test in `rtl/tb/`. |
| `benches/` | ngspice decks and command benches, and the co-simulation wrapper in `benches/cosim/`. |
| `measure/` | The C++ waveform measurement tool `gcmeasure` with its tests. |
| `model/` | The C++ loop model `gcmodel` around the Verilated logic, with its tests. Its test inputs are in `tests/cases/model/`. |
| `pnoise/` | The C++ ring phase-noise estimator `gcnoise` with its tests. |
| `char/` | The script that writes the device tables used for sizing. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | The design review table, the failure log and plots. |
