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

Each figure names the run that made it. "CI sign-off" is `signoff run signoff/gatherclock.toml` inside `make check` on a clean clone, run on 2026-12-20 before the last commits, which changed only documents and the pending list. Every figure here comes from the schematic: ngspice on the hand-written transistor netlists with junction areas and estimated wire loads, since no block is drawn yet, and no figure comes from the model yet. Random jitter and phase noise are estimates from simulated sensitivities and device noise. The loop's figures come from the closed loop on transistors, with the logic co-simulated in Icarus; the jitter of that noiseless run is deterministic jitter only.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at code 0 | 497.1 MHz | 369.7 MHz | 653.6 MHz | ≤ 812.5 MHz | `dco_tune`, CI sign-off, schematic |
| Highest frequency, band 63 at code 255 | 2593.8 MHz | 1986.2 MHz | 3494.7 MHz | ≥ 1187.5 MHz | `dco_tune`, CI sign-off, schematic |
| Least band overlap, share of the fine range | 0.452 | 0.342 | 0.537 | ≥ 0.25 | `dco_tune`, CI sign-off, schematic |
| Largest band step | 4.08 % | 4.12 % | 4.24 % | ≤ 5 % (plan) | `dco_tune`, CI sign-off, schematic |
| Fine span, least and greatest band | 6.7 to 12.9 % | 4.7 to 8.8 % | 8.6 to 17.9 % | about 8 % (plan) | `dco_tune`, CI sign-off, schematic |
| Fine step K_lsb/f at the middle band | 4.59e-4 | 3.33e-4 | 6.70e-4 | 3.1e-4 (plan) | `dco_tune`, CI sign-off, schematic |
| DCO supply current at the middle band | 3.21 mA | 2.66 mA | 3.92 mA | 7 mW (budget) | `dco_tune`, CI sign-off, schematic |
| Output duty under mismatch, 12 samples a corner | 48.5 to 51.8 % over all corners | | | 45 to 55 % | `buffer`, CI sign-off, schematic |
| Divider counts N = 13 to 19 at 1.1× the top frequency | yes, at 2853 MHz | yes, at 2185 MHz | yes, at 3844 MHz | all N | `divider`, CI sign-off, schematic |
| Closed loop: `locked` (bench criterion) | 0 | 0 | 0 | 1 | `loop`, CI sign-off, schematic |
| Closed loop: logic's `locked` rose at | cycle 86 of 180 | never | never | | `loop`, CI sign-off, schematic |
| Closed loop: longest run of equal decisions, last 64 cycles | 15 | 64 | 21 | ≤ 6 | `loop`, CI sign-off, schematic |
| Closed loop: CPU time of the 180-cycle transistor run | 22.6 min | 20.9 min | 20.4 min | 25 min a corner | `loop`, CI sign-off, schematic, on a loaded machine |
| Ring phase noise at 100 kHz, 1 MHz, 10 MHz (estimate) | -72.6, -100.3, -125.4 dBc/Hz | | | | `ring_noise` at tt, schematic, before the last tap-inverter change |
| Ring random jitter, 10 kHz to 30 MHz behind an ideal 2 MHz loop (estimate) | 1.81 ps rms | | | 5 ps (budget) | `ring_noise` at tt, schematic, before the last tap-inverter change |

The loop was first closed on the behavioural DCO and divider (`make loop-behavioural`, the other blocks on transistors, fitted at tt). That run, made with an earlier loop filter (proportional weight 1.5 LSB and no dither of the integral's fraction), met the bench's lock criterion at tt: `locked` rose at cycle 107, the longest run of equal decisions was 5, and the deterministic jitter read 28.9 ps peak to peak, which includes up to 5 ps of edge placement by the behavioural divider's time step. On transistors the loop does not lock yet by the bench's criterion at any corner, so its jitter, spur, duty and power figures are not printed; `signoff/pending` gives the reasons. The C++ loop model is not built yet, so no figure comes from the model.

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, Icarus Verilog, Verilator, and the sign-off command `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Both commands below first run `scripts/install_deps.sh`, which installs the Debian packages that the build uses (CMake, g++, GoogleTest, FFTW) when they are missing, and so needs root. The phase-noise plot also needs `gnuplot-nox`.

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the logic's co-simulation model, then runs the closed loop on transistors at tt and prints its figures (about 20 minutes). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make check` | Runs the unit tests, the logic bench and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

One target runs each bench at one corner: `make dco_tune`, `make buffer`, `make divider`, `make bias`, `make bbpd`, `make ring_noise` and `make logic`. `make char` writes the kit's gm/ID and inverter delay tables to `build/char/`.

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
