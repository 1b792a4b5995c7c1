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
<!-- results end -->

The loop bench starts from a preset band and code in gear Kp = 2 with a 300 ps phase error, runs 140 reference cycles and judges the last 64. `locked` is 1 only when the logic's own `locked` is high through those 64 cycles, every cycle holds exactly N output edges and the total is N times the cycles, no run of more than 6 equal decisions falls in the window, and the phase of `fb` against `clk_ref` drifts by at most 25 ps across it. The ring's phase-noise estimate (`make ring_noise`) has not been run again on the current core, so no ring noise figure is given here.

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, Icarus Verilog, Verilator, and the sign-off command `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Both commands below first run `scripts/install_deps.sh`, which installs the Debian packages that the build uses (CMake, g++, GoogleTest, FFTW) when they are missing, and so needs root. The phase-noise plot also needs `gnuplot-nox`.

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the logic's co-simulation model, then runs the closed loop on transistors at tt and prints its figures (about 30 minutes of one core). `CORNER=ss` or `CORNER=ff` picks another corner. |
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
