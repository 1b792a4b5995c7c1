# gatherclock

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 105 °C. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF. The oscillator is a three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC, the phase detector is a TSPC sampler with a retiming flop, and the proportional-integral loop filter with gear shifting is synthesisable SystemVerilog clocked by the reference.

```
 ref ──► bbpd ── early ──────────────► gc_logic (SystemVerilog, clk_ref)
          │  ▲ fb                        │ PI gears, lock detect, presets
          │  │                           │ band[5:0] fine[7:0] prop_w[3:0] prop_up
          ▼  │                           ▼
      clk_ref│        bias ──► dco_core: 3 starved stages, 6-bit MIM bands,
             │                 8-bit fine DAC, proportional cells, 3 taps
             │                   │ ck1            │ ck0          │ ck2
             └──── divider ◄─────┘                ▼              ▼
                  ÷4/5 TSPC + M/S counters     outbuf ─► out   first-stage load
                  ◄── msel s[1:0]
```

## Results

The table below gives every row of the specification and of the project's own, at each corner, from one sign-off run. Each row's description says where its figure comes from: the schematic (ngspice on the hand-written transistor netlists with junction areas and estimated wire loads, since no block is drawn yet), the transistor loop, or the C++ loop model. The loop runs are noiseless, so their jitter is deterministic jitter only. Random jitter and the loop bandwidth come from the model, with the ring's noise estimated from its simulated edge sensitivities and device noise, and are estimates. The table is written by `scripts/results_table.py` from the run's `spec/values.csv`, and a cell reads "no figure" where that run printed none (the loop prints jitter, spur, duty and power only once it has locked by the bench's criterion).

<!-- results: written by scripts/results_table.py from a sign-off run; do not edit by hand -->

Run: CI sign-off, `.ci/run` on a clean clone of commit 2420a70 on 2026-12-21 with an empty HOME (3207 s of wall time on 8 cores, 358.6 CPU-minutes in `make check`); later commits changed only this README, the pending list and the documents.

| Row | What it holds | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| `range_low` | lowest frequency, bottom band at fine code 0 (transistors) | 496.11 MHz | 368.79 MHz | 652.19 MHz | ≤ 812.5 MHz |
| `range_high` | highest frequency, top band at fine code 255 (transistors) | 2525.9 MHz | 1933.8 MHz | 3395.1 MHz | ≥ 1187.5 MHz |
| `band_overlap` | least overlap of adjacent bands, as a share of the fine-DAC range (transistors) | 0.46694 | 0.3036 | 0.56734 | ≥ 0.25 |
| `relock_time` | relock from preset codes (model) | 4.048 us | 4.352 us | 4.48 us | ≤ 10 us |
| `random_jitter` | integrated random jitter, 10 kHz to 30 MHz (model estimate) | 4.8208 ps | 3.532 ps | 7.3803 ps | ≤ 12 ps |
| `model_agreement` | model against the transistor loop on the response to a phase step | 3.311 % | 13.373 % | 10.116 % | ≤ 20 % |
| `cold_start` | cold start with band search to lock (model), measured | 65.392 us | 65.952 us | 64.864 us | printed (stretch) |
| `loop_bandwidth` | effective loop bandwidth in lock (model), measured; the design aims at about 2 MHz | 10.436 MHz | 9.719 MHz | 11.019 MHz | printed (stretch) |
| `lock_typical` | reaches and holds lock from preset codes with a phase error (transistors, typical) | 1 | – | – | ≥ 1 |
| `lock_corners` | reaches and holds lock from preset codes with a phase error (transistors) | 1 | 1 | 1 | ≥ 1 |
| `limit_cycle_dj` | limit-cycle deterministic jitter in lock, without trim (transistors, loop run) | 17.891 ps | 13.946 ps | 26.221 ps | ≤ 25 ps |
| `ref_spur` | reference spur at f_out +- f_ref (transistors, loop run) | -67.32 dBc | -72.86 dBc | -57.78 dBc | ≤ -35 dBc |
| `ref_spur_stretch` | reference spur, stretch goal (transistors, loop run) | -67.32 dBc | -72.86 dBc | -57.78 dBc | ≤ -40 dBc (stretch) |
| `duty_loop` | output duty cycle in lock, without trim (transistors, loop run) | 50.66 to 50.85 % | 50.12 to 50.25 % | 50.76 to 51.18 % | ≥ 45 %, ≤ 55 % |
| `duty_mismatch` | output duty cycle under mismatch, without trim (transistors, buffer bench) | 49.759 to 51.378 % | 48.833 to 50.526 % | 49.924 to 51.759 % | ≥ 45 %, ≤ 55 % |
| `power` | power of every transistor block in lock (transistors, loop run) | 7.307 mW | – | – | ≤ 14 mW |
| `logic_bench` | failed checks of the self-checking logic bench | 0 | – | – | ≤ 0 |
| `logic_cases` | scenarios run by the logic bench, including one where calibration cannot succeed | 20 | – | – | ≥ 6 |
| `reset_unknowns` | outputs unknown after reset, in Icarus | 0 | – | – | ≤ 0 |
| `reset_checked` | output bits checked by the reset test | 6384 | – | – | ≥ 1 |
| `route_violations` | violations after detailed routing in the kit's stock OpenROAD flow | 0 | – | – | ≤ 0 |
| `setup_slack_slow` | worst setup slack at the slow corner with a 5% derate | 0.1337 ns | – | – | ≥ 0 ns |
| `hold_slack_slow` | worst hold slack at the slow corner with a 5% derate | 0.3176 ns | – | – | ≥ 0 ns |
| `setup_slack_fast` | worst setup slack at the fast corner with a 5% derate | 2.3064 ns | – | – | ≥ 0 ns |
| `hold_slack_fast` | worst hold slack at the fast corner with a 5% derate | 0.1179 ns | – | – | ≥ 0 ns |
| `bias_starts` | the bias starts from a slow and a fast supply ramp (schematic) | 1 | 1 | 1 | ≥ 1 |
| `divider_counts` | the divider counts exactly N for N = 13 to 19 at 1.1 times the DCO's top frequency of the corner (schematic) | 1 | 1 | 1 | ≥ 1 |
| `bbpd_senses` | the phase detector reads an early feedback edge as early (schematic) | 1 | 1 | 1 | ≥ 1 |
| `bbpd_senses_late` | the phase detector reads a late feedback edge as late (schematic) | 1 | 1 | 1 | ≥ 1 |
| `carry_kick` | worst phase kick of a fine step across code 127 to 128, either way, as a share of the phase that one proportional decision of one LSB moves in a reference cycle (4.2 ps at ss), so that the next decision undoes it (schematic) | 0.19959 | 0.27491 | 0.34526 | ≤ 0.5 |
| `band_drift` | steepest frequency drift at held codes from 100 ns to 2 us after a band switch, against the 0.71 MHz/us that tracking follows at ss (schematic) | 0.0026316 MHz/us | 0.0095789 MHz/us | 0.031516 MHz/us | ≤ 0.1 MHz/us |
| `band_drift_total` | frequency change at held codes from 100 ns to 2 us after a band switch, two thirds of a fine LSB at ss (schematic) | 0.00031 MHz | -0.0014 MHz | 0.001337 MHz | ≥ -0.2 MHz, ≤ 0.2 MHz |
| `step_converged` | DCO frequency change from 100 to 200 steps a cycle, about one fine LSB at tt (schematic) | 0.019322 % | – | – | ≤ 0.05 % |
| `step_decks` | DCO frequency error of the decks' 50 steps a cycle against 200, six fine LSBs at tt and far inside a band's overlap (schematic) | 0.10499 % | – | – | ≤ 0.25 % |
| `step_wander` | RMS wander of the divided period of a held-code DCO at 50 steps a cycle, simulator noise well under one proportional decision (6.7 ps at tt) (schematic) | 0.048036 ps | – | – | ≤ 0.5 ps |
| `range_high_drawn` | highest frequency of the drawn DCO core, top band at fine code 255 (extracted layout) | no figure | no figure | no figure | ≥ 1187.5 MHz |

<!-- results end -->

### The closed loop

A full transistor run of the loop from its presets to a held lock cost about 40 CPU-minutes a corner before the fine DAC gained its steering latch, over the 30 that a corner may take, so every corner uses the specification's two-run form, and each figure names its run. The latch has since doubled the simulation time of every deck that holds the DCO, and the two-run form itself took 33 to 39 CPU-minutes a corner in the run above on a loaded machine (20.7 to 32.5 in `signoff sim` runs beside two to five other benches), so the budget is not met yet (`cpu_budget` in `signoff/pending`).

1. The settling run is the C++ loop model, with the Verilated logic, from the preset band and code in gear Kp = 2 with a 300 ps phase error, for 400 reference cycles. It must raise `locked` and hold it for at least 64 cycles.
2. The transistor run is the whole top level on transistors with the logic co-simulated in Icarus, for 40 reference cycles. It starts on the lock point in tracking, with the integral's fraction set so that the proportional cell dithers about the target, and the reference steps 60 ps later at cycle 20.

The loop bench's `locked` is 1 when the settling run holds lock and the transistor run shows the lock before the step: exactly N output edges in every one of the 16 cycles from cycle 4 to the step and N times the cycles in all, no run of more than 6 equal decisions, and at most 25 ps of phase drift of `fb` against the reference pin. The recovery from the step must also have the right sign. Jitter, spur, duty and power are read from those 16 cycles.

Both runs of the two-run form use the same model parameter file. The loop bench measures every parameter at the corner: the oscillator table (anchored at the two codes that bracket the target in the loop deck itself), the proportional step, its lag, the carry kick, the divider's delay and duty, and the detector's offset. `agreement_pct` is the larger of two errors of the model against the transistors in their recovery from the same 60 ps reference step, each taken about its own mean phase before the step: the error in the slope of the recovery, fitted over the cycles before three quarters of the step are recovered, and the error in the cycle at which that happens. Up to the step the model is given the transistor loop's own decisions, read from the window, so that both loops meet the step with the same codes and at the same point of their limit cycle; from the step on, the model decides for itself.

The model bench (`model`) measures the same blocks, adds the ring's noise estimate, and prints the model's relock time over 64 start phases at N = 13, the corner's N and N = 19, its cold start through band and fine search, and its random jitter from 10 kHz to 30 MHz and bandwidth from a noisy run. The full transistor run is the make target `make loop-full`.

### Loop gains

In tracking the loop is a bang-bang PI filter: each decision switches the proportional cell (`prop_w` eighths of a fine LSB, on or off) and steps the integral by Ki, whose fraction a first-order accumulator dithers onto `fine`. Both are fields of CONTROL: `prop_w` from 1 to 15 eighths and `ki_track`, which sets Ki to 1/32 LSB shifted down by 0 to 3. Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to the programmed values. Each gear shifts once at least 3 of its first 32 decisions change sign, and each change of the weight moves the integral by the cell's lost mean (half the change, because the cell is on half the time). A loop with a step this small is led by noise rather than by a limit cycle, so its decisions say little about lock. `locked` rises once the last gear's 64 decisions hold at least 4 sign changes and the feedback count of the first 64 cycles in `TRACK` is 63 to 65, and it falls at two cycle slips of `fb` against the reference (a 1 % frequency step is found within 256 cycles). The rail watch and the 512-cycle timeouts are as before.

The table below sweeps the tracking gains in the C++ model at each corner. The design takes the point nearest 2 MHz, the specification's bandwidth, by the worst corner's distance on a log scale, that holds the model's DJ to 17.5 ps at every corner (the 25 ps limit with margin), relocks within 10 µs from every start phase, and does not lose lock in a million noisy cycles. The register reset values stay at 1 LSB and Ki 1/32 LSB, the point that the transistor loop in CI runs today, until the transistor loop takes the chosen point.

<!-- gains: written by scripts/gain_table.py; do not edit by hand -->

Run: signoff sim signoff/gatherclock.toml model at tt, ss and ff on commit 96a6b50, the model's parameter files of those runs. Each cell gives tt / ss / ff. `bw_mhz`, `rj_ps` and `relock_us` are estimates from the model's noisy runs; `dj_model_pp_ps` and `lc_spur_dbc` come from its noiseless records. Relock is the worst over 64 start phases at N = 13, 19 and the corner's N, and losses are falls of `locked` over 1,000,000 noisy cycles after lock.

| Weight (LSB) | Ki (LSB) | `bw_mhz` | `rj_ps` | `dj_model_pp_ps` | `lc_spur_dbc` | `relock_us` | Losses | Result |
|---|---|---|---|---|---|---|---|---|
| 1/8 | 1/32 | 2.78 / 1.93 / 2.77 | 7.84 / 12.01 / 0.00 | 22.8 / 9.6 / 59.1 | -41.9 / -52.7 / -35.9 | 5.78 / 32.00 (1 unlocked) / 32.00 (1 unlocked) | 0 / 0 / 0 | DJ 22.8 ps at tt; relock at ss; DJ 59.1 ps at ff; relock at ff |
| 1/8 | 1/64 | 2.79 / 1.92 / 2.89 | 3.02 / 4.56 / 1.32 | 7.0 / 5.0 / 23.2 | -50.7 / -53.8 / -39.3 | 5.78 / 6.38 / 6.75 | 0 / 0 / 0 | DJ 23.2 ps at ff |
| 1/8 | 1/128 | 2.35 / 1.62 / 2.44 | 2.26 / 3.86 / 2.48 | 6.8 / 4.9 / 22.2 | -48.8 / -53.6 / -42.2 | 5.78 / 6.35 / 6.75 | 0 / 0 / 0 | DJ 22.2 ps at ff |
| 1/8 | 1/256 | 2.08 / 1.11 / 2.02 | 2.24 / 3.98 / 3.00 | 5.7 / 5.0 / 13.1 | -48.0 / -53.1 / -41.3 | 5.78 / 6.02 / 6.75 | 0 / 0 / 0 | chosen |
| 1/4 | 1/32 | 5.28 / 3.34 / 4.99 | 2.04 / 3.63 / 0.38 | 11.9 / 6.7 / 25.5 | -51.6 / -52.1 / -39.0 | 5.23 / 5.47 / 6.21 | 0 / 0 / 0 | DJ 25.5 ps at ff |
| 1/4 | 1/64 | 5.47 / 3.10 / 5.41 | 1.64 / 2.59 / 2.65 | 9.8 / 5.7 / 23.1 | -49.4 / -50.6 / -44.3 | 5.23 / 5.47 / 6.21 | 0 / 0 / 0 | DJ 23.1 ps at ff |
| 1/4 | 1/128 | 5.27 / 2.72 / 6.43 | 1.60 / 2.33 / 2.83 | 8.1 / 4.6 / 15.6 | -48.7 / -50.5 / -43.3 | 5.23 / 5.47 / 6.21 | 0 / 0 / 0 | meets the rules |
| 1/4 | 1/256 | 5.12 / 2.17 / 6.55 | 1.56 / 2.42 / 2.23 | 6.7 / 4.6 / 15.5 | -48.5 / -50.4 / -42.4 | 5.78 / 6.02 / 6.75 | 0 / 0 / 0 | meets the rules |
| 1/2 | 1/32 | 9.35 / 6.88 / 9.87 | 1.65 / 1.69 / 2.33 | 9.4 / 6.7 / 16.2 | -42.8 / -40.4 / -37.5 | 4.69 / 4.93 / 5.66 | 0 / 0 / 0 | meets the rules |
| 1/2 | 1/64 | 9.04 / 7.32 / 9.21 | 1.55 / 1.34 / 2.33 | 9.3 / 7.1 / 14.8 | -44.5 / -40.1 / -37.8 | 4.69 / 4.93 / 5.66 | 0 / 0 / 0 | meets the rules |
| 1/2 | 1/128 | 9.32 / 7.61 / 10.54 | 1.52 / 1.26 / 2.19 | 9.3 / 7.1 / 14.8 | -42.1 / -39.8 / -37.6 | 5.23 / 5.47 / 6.21 | 0 / 0 / 0 | meets the rules |
| 1/2 | 1/256 | 9.33 / 7.71 / 10.09 | 1.48 / 1.23 / 2.10 | 8.3 / 7.1 / 15.2 | -41.9 / -39.7 / -37.3 | 5.78 / 6.02 / 6.75 | 0 / 0 / 0 | meets the rules |
| 1 | 1/32 | 10.43 / 9.77 / 11.38 | 2.13 / 1.49 / 0.00 | 19.6 / 12.0 / 29.6 | -39.6 / -37.4 / -32.4 | 3.87 / 4.18 / 4.69 | 0 / 0 / 0 | DJ 19.6 ps at tt; DJ 29.6 ps at ff |
| 1 | 1/64 | 10.59 / 10.05 / 10.99 | 1.91 / 1.07 / 0.00 | 17.3 / 12.0 / 29.6 | -39.2 / -36.6 / -33.9 | 4.69 / 4.93 / 5.66 | 0 / 0 / 0 | DJ 29.6 ps at ff |
| 1 | 1/128 | 10.58 / 10.10 / 11.41 | 1.54 / 1.01 / 0.00 | 16.9 / 12.0 / 29.6 | -34.5 / -35.8 / -32.5 | 5.23 / 5.47 / 6.21 | 0 / 0 / 0 | DJ 29.6 ps at ff |
| 1 | 1/256 | 10.81 / 10.01 / 11.41 | 1.55 / 1.25 / 0.00 | 16.9 / 12.0 / 29.6 | -35.0 / -35.6 / -32.7 | 5.78 / 6.02 / 6.75 | 0 / 0 / 0 | DJ 29.6 ps at ff |

<!-- gains end -->

### Ports and registers

The IP is the analog top level `pll_top` with the logic `gc_logic` beside it. Its pins:

| Pin | Direction | What it carries |
|---|---|---|
| `ref` | in | 62.5 MHz reference, CMOS levels |
| `out` | out | 812.5 to 1187.5 MHz output, into up to 50 fF |
| `en` | in | enable; low holds the logic in `RESET` and stops the ring. It is synchronised into `clk_ref` by two flops. |
| `rst_n` | in | asynchronous reset of the logic, released on `clk_ref` |
| `psel`, `penable`, `pwrite`, `paddr[4:0]`, `pwdata[31:0]` | in | APB bus |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB bus; `pready` is always high |
| `locked`, `cal_fail`, `range_limit` | out | status, also in STATUS |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

The APB block runs on `clk_ref`, the buffered reference that the phase detector passes on, so a bus master must run from the same clock: each transfer takes a setup and an access cycle of `clk_ref`. The registers:

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CONTROL | [4:0] `ndiv`, 13 to 19; [11:8] `prop_w`, the tracking proportional weight in eighths of a fine LSB, 1 to 15; [13:12] `ki_track`, the tracking Ki of 1/32 LSB shifted down by 0 to 3; [23:16] `bias_wait`, cycles of `BIAS_WAIT`, 1 to 255 | 0x00203113: N = 19, an eighth, 1/256 LSB, 32 cycles |
| 0x04 | PRESET | [5:0] band; [15:8] fine code; [18:16] gear, 0 to 3 for the acquisition gears Kp = 16 to 2 and 4 for the last tracking gear | band 32, code 128, gear 0 |
| 0x08 | PRESET_INTEGRAL | [17:0] integral, 8 integer and 10 fraction bits of a fine LSB | 128.0 |
| 0x0C | COMMAND | [0] `load`: write 1 to load the presets, which skips `BIAS_WAIT` and the searches | reads 0 |
| 0x10 | STATUS | [0] `locked`; [1] `cal_fail`; [2] `range_limit`; [3] `refused`, write 1 to clear; [6:4] state; [13:8] band; [23:16] fine code | read only but for `refused` |
| 0x14 | INTEGRAL | [17:0] the integral | read only |

A write whose field is out of range is refused whole: an `ndiv` outside 13 to 19, a `prop_w` or `bias_wait` of 0, a band above 63, a gear above 4, bits above 17 of PRESET_INTEGRAL, or a `load` while `en` is low. The register keeps its value, `pslverr` is high in the access cycle, and STATUS.`refused` is set until it is cleared. A new `ndiv` restarts the band search. Gains written in lock keep `locked` high: a larger weight or Ki takes effect at once, and a smaller one through the tracking gears.

### The logic

The loop logic goes through the kit's stock OpenROAD flow on `sky130hd` (bench `flow`, `python3 flow/run.py`), timed at the slow and fast corners with a 5 % derate on cells and nets. `clk_ref` is timed at 16 ns and the feedback counter's `fb` at 3.5 ns, its fastest rate during band search. In the CI run of commit 2420a70 the routed logic had 2236 cells on a core of 44,510 µm², and the flow estimated 3.38 mW at the typical corner with its default switching activity (with `fb` at 286 MHz). The loop's `power` row is the transistor run's supply power and leaves the logic out, so the two add up to about 10.7 mW at tt against the 14 mW limit.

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
| `make loop` | Builds the tools and the logic's co-simulation model, then runs the loop bench at tt: the block fits, the model's settling run and the 40-cycle transistor run, and prints its figures (about 20 to 40 CPU-minutes, depending on the machine's load). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make check` | Runs the unit tests, the Icarus logic bench with the reset test's self check, and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

One target runs each bench at one corner: `make model`, `make dco_tune`, `make buffer`, `make divider`, `make bias`, `make bbpd`, `make ring_noise` and `make logic`. `make flow` takes the logic through the kit's OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, about 25 CPU-minutes). `make loop-full` runs the whole transistor loop from its presets to 64 held cycles (over an hour of one core a corner), and `make crossings` runs each block bench once at ss at -40 °C and at ff at 105 °C and 1.71 V. The benches that set no row of the specification (the full loop, the phase detector's metastability search, the ring noise estimate and its check, and `make loop-behavioural`) are configured in `benches/characterisation.toml` and run only from these targets, not in CI. `make char` writes the kit's gm/ID and inverter delay tables to `build/char/`.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, which this project needs and does not contain. The locked limits are in `signoff/*.limits.toml` and are copied unchanged. The design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While rows are open, the verdict is `SIGNOFF OPEN` and every failing item stands in `signoff/pending` with its reason.

Two planted faults in `tests/faults/` are applied by `signoff` to a copy of the project, and each must turn a passing row into a failing one: bit 6 of the fine DAC with 64 unit cells instead of 128, which the carry-kick row must catch, and the logic stepping the band away from the rail that the fine code drifted to, which the logic bench must catch.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `bias`, `dco_core`, `divider`, `bbpd`, `outbuf`, and `pll_top`, which wires them. `spice/behavioural/` holds the behavioural DCO and divider for settling runs. |
| `rtl/` | The loop logic, one module a file, and its Icarus bench and reset test in `rtl/tb/`. |
| `benches/` | ngspice decks and command benches, and the co-simulation wrapper in `benches/cosim/`. |
| `measure/` | The C++ waveform measurement tool `gcmeasure` with its tests. |
| `model/` | The C++ loop model `gcmodel` around the Verilated logic, with its tests. Its test inputs are in `tests/cases/model/`. |
| `pnoise/` | The C++ ring phase-noise estimator `gcnoise` with its tests. |
| `flow/` | The logic's OpenROAD flow: its configuration, constraints, hooks and the script that runs it and prints its figures. |
| `char/` | The script that writes the device tables used for sizing. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | The design review table, the failure log and plots. |
