# gatherclock

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 105 °C. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF. The oscillator is a three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC, whose starving devices are split into a quiet share behind slow RC filters and a fast fine share that carries the DAC and the proportional step, the phase detector is a TSPC sampler with a retiming flop, and the proportional-integral loop filter with gear shifting is synthesisable SystemVerilog clocked by the reference.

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

The table below gives every row of the specification and of the project's own, at each corner, from one sign-off run. Each row's description says where its figure comes from: the extracted layout (the DCO core as drawn, with its extracted capacitance, and the other blocks as hand-written transistor netlists with junction areas and estimated wire loads), the schematic (a block bench that holds no DCO core), the transistor loop, or the C++ loop model. The loop runs are noiseless, so their jitter is deterministic jitter only. Random jitter and the loop bandwidth come from the model, with the ring's noise estimated from its simulated edge sensitivities and device noise, and are estimates. The table is written by `scripts/results_table.py` from the run's `spec/values.csv`, and a cell reads "no figure" where that run printed none (the loop prints jitter, spur, duty and power only once it has locked by the bench's criterion). Sign-off takes a row's values only where every corner gave one, so a figure that a bench printed at one corner while another corner gave none is read from the bench's log and marked "printed, not taken".

<!-- results: written by scripts/results_table.py from a sign-off run; do not edit by hand -->

Run: clean-clone CI run of e4df7f6.

| Row | What it holds | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| `range_low` | lowest frequency, bottom band at fine code 0 (transistors) | 461.97 MHz | 347.87 MHz | 594.96 MHz | ≤ 812.5 MHz |
| `range_high` | highest frequency, top band at fine code 255 (transistors) | 2134.3 MHz | 1682.9 MHz | 2726.2 MHz | ≥ 1187.5 MHz |
| `band_overlap` | least overlap of adjacent bands, as a share of the fine-DAC range (transistors) | 0.48355 | 0.24936 | 0.61379 | ≥ 0.25 |
| `relock_time` | relock from preset codes (model) | 8.352 us | 8.48 us | 9.216 us | ≤ 10 us |
| `random_jitter` | integrated random jitter, 10 kHz to 30 MHz (model estimate) | 1.6861 ps | 2.363 ps | 0.9235 ps | ≤ 12 ps |
| `model_agreement` | model against the transistor loop on the response to a phase step | no figure | 126.02 % (printed, not taken) | 46.944 % (printed, not taken) | ≤ 20 % |
| `cold_start` | cold start with band search to lock (model), measured | 68.976 us | 69.504 us | 68.992 us | printed (stretch) |
| `loop_bandwidth` | effective loop bandwidth in lock (model), measured; the design aims at about 2 MHz | 4.819 MHz | 2.4199 MHz | 4.008 MHz | printed (stretch) |
| `lock_typical` | reaches and holds lock from preset codes with a phase error (transistors, typical) | 1 | – | – | ≥ 1 |
| `lock_corners` | reaches and holds lock from preset codes with a phase error (transistors) | 1 | 1 | 1 | ≥ 1 |
| `limit_cycle_dj` | limit-cycle deterministic jitter in lock, without trim (transistors, loop run) | 7.542 ps | 3.631 ps | 10.574 ps | ≤ 25 ps |
| `ref_spur` | reference spur at f_out +- f_ref (transistors, loop run) | -65.98 dBc | -81.11 dBc | -63.31 dBc | ≤ -35 dBc |
| `ref_spur_stretch` | reference spur, stretch goal (transistors, loop run) | -65.98 dBc | -81.11 dBc | -63.31 dBc | ≤ -40 dBc (stretch) |
| `duty_loop` | output duty cycle in lock, without trim (transistors, loop run) | 50.78 to 50.87 % | 50.16 to 50.25 % | 51.16 to 51.29 % | ≥ 45 %, ≤ 55 % |
| `duty_mismatch` | output duty cycle under mismatch, without trim (transistors, buffer bench) | 49.814 to 51.364 % | 48.809 to 50.498 % | 50.305 to 51.761 % | ≥ 45 %, ≤ 55 % |
| `power` | power of every transistor block in lock (transistors, loop run) | 8.154 mW | – | – | ≤ 14 mW |
| `logic_bench` | failed checks of the self-checking logic bench | 0 | – | – | ≤ 0 |
| `logic_cases` | scenarios run by the logic bench, including one where calibration cannot succeed | 54 | – | – | ≥ 6 |
| `reset_unknowns` | outputs unknown after reset, in Icarus | 0 | – | – | ≤ 0 |
| `reset_checked` | output bits checked by the reset test | 6720 | – | – | ≥ 1 |
| `route_violations` | violations after detailed routing in the kit's stock OpenROAD flow | 0 | – | – | ≤ 0 |
| `setup_slack_slow` | worst setup slack at the slow corner with a 5% derate | 0.1626 ns | – | – | ≥ 0 ns |
| `hold_slack_slow` | worst hold slack at the slow corner with a 5% derate | 0.2846 ns | – | – | ≥ 0 ns |
| `setup_slack_fast` | worst setup slack at the fast corner with a 5% derate | 2.3199 ns | – | – | ≥ 0 ns |
| `hold_slack_fast` | worst hold slack at the fast corner with a 5% derate | 0.1125 ns | – | – | ≥ 0 ns |
| `band_drift` | steepest frequency drift at held codes from 100 ns to 2 us after a band switch, against the 0.71 MHz/us that tracking follows at ss (extracted DCO core) | 0.29547 MHz/us | 0.010211 MHz/us | 0.99765 MHz/us | ≤ 0.1 MHz/us |
| `band_drift_total` | frequency change at held codes from 100 ns to 2 us after a band switch, two thirds of a fine LSB at ss (extracted DCO core) | 0.07407 MHz | -0.01726 MHz | 1.5664 MHz | ≥ -0.2 MHz, ≤ 0.2 MHz |
| `false_lock_losses` | falls of locked over a million noisy reference cycles after lock (model estimate) | 0 | 0 | 0 | ≤ 0 |
| `loss_found` | reference cycles from a 1 % frequency step in lock to the fall of locked, the slower sign; the loss-of-lock rule finds two cycle slips, stated as 256 cycles at 1 % (model) | 203 cycles | 201 cycles | 208 cycles | ≤ 256 cycles |
| `bias_starts` | the bias starts from a slow and a fast supply ramp (schematic) | 1 | 1 | 1 | ≥ 1 |
| `bias_settle_wait` | worst error of either output current at the end of the logic's start-up wait, after supply ramps of 100 us, 10 us and 100 ns with en tied high and after en rises, against a copy settled from its operating point (schematic) | 0.016245 % | 0.040115 % | 0.0036484 % | ≤ 0.05 % |
| `bias_settle_late` | the same error 8 us after the end of the wait (schematic) | 0.0087316 % | 0.022709 % | 0.0031006 % | ≤ 0.05 % |
| `divider_counts` | the divider counts exactly N for N = 13 to 19 at 1.1 times the top frequency of the corner's extracted DCO core (schematic divider) | 1 | 1 | 1 | ≥ 1 |
| `bbpd_senses` | the phase detector reads an early feedback edge as early (schematic) | 1 | 1 | 1 | ≥ 1 |
| `bbpd_senses_late` | the phase detector reads a late feedback edge as late (schematic) | 1 | 1 | 1 | ≥ 1 |
| `carry_kick` | worst phase kick of a fine step across code 127 to 128, either way, as a share of the phase that one proportional decision of one LSB moves in a reference cycle (4.2 ps at ss), so that the next decision undoes it (extracted DCO core) | 0.12215 | 0.49318 | 0.37555 | ≤ 0.5 |
| `step_converged` | DCO frequency change from 100 to 200 steps a cycle, about one fine LSB at tt (extracted DCO core) | 0.019311 % | – | – | ≤ 0.05 % |
| `step_decks` | DCO frequency error of the decks' 50 steps a cycle against 200, six fine LSBs at tt and far inside a band's overlap (extracted DCO core) | 0.01116 % | – | – | ≤ 0.25 % |
| `step_wander` | RMS wander of the divided period of a held-code DCO at 50 steps a cycle, simulator noise well under one proportional decision (6.7 ps at tt) (extracted DCO core) | 0.39233 ps | – | – | ≤ 0.5 ps |
| `dump_tail_headroom` | drain-source voltage of the dump amplifier's tail less its saturation voltage (BSIM4 vdsat) at codes 0 and 255, with the proportional cells on and off, about four thermal voltages past the knee so that the tail stays saturated (extracted DCO core) | 142.54 to 380.45 mV | 138.08 to 424.02 mV | 146.46 to 339.28 mV | ≥ 100 mV |
| `dump_offset` | dump node against vctrl at codes 0 and 255, with the proportional cells on and off, a tenth of the 31 mV that a diode gave, whose step reached vctrl at each major carry (extracted DCO core) | -0.53328 to 2.4346 mV | -1.2321 to 2.2177 mV | 0.022858 to 2.63 mV | ≥ -3 mV, ≤ 3 mV |
| `range_high_drawn` | highest frequency of the drawn DCO core, top band at fine code 255 (extracted layout) | 2134.3 MHz | 1682.9 MHz | 2726.2 MHz | ≥ 1187.5 MHz |

<!-- results end -->

### The closed loop

A full transistor run of the loop from its presets to a held lock takes well over the 30 minutes a corner that the specification allows, so every corner uses the specification's two-run form, and each figure names its run.

1. The settling run is ngspice with a behavioural oscillator and divider in place of the DCO core and the divider, beside the transistor detector, bias and output buffer and the logic co-simulated in Icarus. The behavioural DCO follows the band's curve through the codes that the bench measured at the corner (codes 0, 64, 128, 192 and 255, and the two that bracket the target in the loop deck itself), the four proportional cells with their first-order lag, and the carry kick; the behavioural divider makes `fb` from the oscillator's own phase over N, with the fitted delay as a phase offset and the fitted duty. No gate or bridge bounds the time step, so the run keeps the decks' 50 steps a DCO cycle. It starts from the preset band and code in gear Kp = 2 LSB with `fb` 300 ps from the detector's balance point, and runs until the logic's `locked` has held 64 reference cycles; `locked` must rise by cycle 400. The C++ loop model's settling run from the same start is printed beside it (`model_settle_lock_cycle`).
2. The transistor run is the whole top level on transistors, with the DCO core as extracted from its layout and the logic co-simulated in Icarus, for 56 reference cycles. It starts in lock in the last tracking gear at the chosen gains, from the preset integral and reference phase (within two Ki steps and a picosecond of the lock point) whose held cycles read the worst DJ in the model. The reference steps 15 ps later at cycle 20.

The loop bench's `locked` is 1 when the settling run holds lock and the transistor run shows the lock before the step: exactly N output edges in each of the 16 cycles from cycle 4 to the step and N times the cycles in all, no run of more than 15 equal decisions (runs of at most 15 always give the 4 sign changes that the logic's lock rule needs), a phase drift of `fb` against the reference pin no larger than the free model's drift over the same cycles plus the model's peak-to-peak swing there, and the logic's own `locked` high through the window. Note that the window starts with `locked` already high: the co-simulation wrapper starts the logic in the last tracking gear with `locked` preset, and the logic's 64-cycle count cannot complete in 56 cycles, so the `locked` check catches only the two cycle slips that drop it. The count, total, drift and run checks carry the rest. The recovery from the step must also have the right sign. Jitter, spur, duty and power are read from the 16 held cycles, and the bench prints the model's DJ over 2,100 cycles from the same start beside them.

Both runs use the same model parameter file. The loop bench measures every parameter at the corner: the oscillator table (anchored at the two codes that bracket the target in the loop deck itself, with the reference running), the four proportional cells and their lag, the carry kick, the divider's delay and duty, and the detector's offset. `agreement_pct` is the largest of three errors of the model against the transistors: the slope of the recovery from the step and the cycle at which three quarters of it is recovered, each taken about the loop's own phase in the cycle before the step, with the model given the transistor loop's own decisions up to the step; and the `fb` phase peak to peak over the held cycles, with the model running free from the same start.

The model bench (`model`) measures the same blocks, adds the ring's noise estimate and the bias path's, and prints the model's relock time over 64 start phases at N = 13, the corner's N and N = 19, its cold start through band and fine search, and its random jitter from 10 kHz to 30 MHz and bandwidth from a noisy run. The bias path's estimate is made at code 128 of the band nearest N = 13 and of the band nearest N = 19, since the frequency's gain on `vctrl` moves with the band, and each relock takes its own ratio's estimate, while the noise, hold and loss runs take the corner's N. It is a `.noise` run of the DCO core with the bias block, whose output is the frequency through its gains on the four common gate nodes of the ring: the fine share's `vctrl` and `vbp`, from 2 µA test currents in one transient, and the quiet share's filtered `vbn_f` and `vbp_f`, from 4 nA test currents held from the operating point in a transient each, all solved against the same currents' moves at the operating point. Its spectrum from 1 kHz to 100 MHz is fitted, by non-negative least squares, as a white part and six first-order sources with corners a decade apart, which the model adds to the ring's own frequency-noise sources at the same corners. Above the quiet filters' pole the spectrum falls as 1/f³, which no first-order source follows, so the fit lies up to 10 dB under it below 30 kHz, where the loop's integral path follows the wander, and within about 1.3 dB above; the bench prints both errors. The full transistor run is the make target `make loop-full`. It runs the whole top level on transistors, with the extracted DCO core, from its own preset codes in gear Kp = 2 LSB with `fb` 300 ps from the detector's balance point, until the logic's `locked` has held 64 reference cycles (it must rise within 400), and reads its figures over those 64 cycles. The run is noiseless, so its jitter is deterministic. Its results, from `signoff sim benches/characterisation.toml loop_full` runs of commit 70e52fb at each corner:

| Full transistor run | tt | ss | ff |
|---|---|---|---|
| `locked` rose at reference cycle | 193 | 210 | 194 |
| `locked` held 64 cycles | yes | yes | yes |
| DJ, peak to peak | 7.91 ps | 5.67 ps | 13.42 ps |
| reference spur | -84.89 dBc | -77.08 dBc | -71.88 dBc |
| output duty | 50.56 to 50.73 % | 50.03 to 50.15 % | 50.52 to 51.06 % |
| power | 6.912 mW | 5.614 mW | 8.093 mW |
| co-simulation time reversals | 0 | 0 | 199 |
| CPU time | 82.2 min | 75.4 min | 69.4 min |

These runs were made on the DCO core before its split into quiet and fine shares, and `make loop-full` has not been run on the split core.

### Loop gains

In tracking the loop is a bang-bang PI filter: each decision switches the proportional cell (`prop_w` eighths of a fine LSB, on or off) and steps the integral by Ki, whose fraction a first-order accumulator dithers onto `fine`. Both are fields of CONTROL: `prop_w` from 1 to 15 eighths and `ki_track`, which sets Ki to 1/32 LSB shifted down by 0 to 3. Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to the programmed values. Each gear shifts once at least 3 of its first 32 decisions change sign, and each change of the weight moves the integral by the cell's lost mean (half the change, because the cell is on half the time). A loop with a step this small is led by noise rather than by a limit cycle, so its decisions say little about lock. `locked` rises once the last gear's 64 decisions hold at least 4 sign changes and the feedback count of the first 64 cycles in `TRACK` is 63 to 65, and it falls at two cycle slips of `fb` against the reference (a 1 % frequency step is found within 256 cycles). The rail watch and the 512-cycle timeouts are as before.

The table below sweeps the tracking gains in the C++ model with the bias path's frequency noise in, at tt, ss and ff, N = 13 and 19 and three seeds. With the bias path as it was built when the table was made (the DCO core before its split into quiet and fine shares), no point held lock in noise, so each point is given the least reduction of the bias path's noise at which it meets the design's aims: random jitter of 8.4 ps (30 % inside the 12 ps limit), relock within 10 µs from all 64 start phases, no fall of `locked` in a million noisy cycles, and the noiseless DJ within 17.5 ps. The design takes the point that needs the least reduction, and among equals the one whose bandwidth lies nearest 2 MHz on a log scale at its worst. The chosen point is the register reset value at every corner, with no trim, and the transistor loop runs it.

The DJ aim of 17.5 ps leaves room for the transistor loop's larger limit cycle. At ff the transistor window's `fb` swing has read 26 to 35 % above the model's from the same start, and 1.35 × 17.5 ps is 23.6 ps, inside the 25 ps limit. The transistor window's own DJ at the chosen point is the `limit_cycle_dj` row of the results table, and where it and the model's differ the larger one stands.

<!-- gains: written by scripts/gain_table.py; do not edit by hand -->

Run: signoff sim of the model bench at tt, ss and ff and scripts/gain_table.py, as make gains runs them, on commit 2b2257b, outside CI. The least reduction is the smallest cut of the bias path's frequency noise, every fitted density lowered alike in whole dB up to 30 dB, at which the point holds random jitter to 8.4 ps and the noiseless DJ to 17.5 ps, relocks from all 64 start phases within 10 µs, and keeps lock through 1,000,000 noisy cycles, at tt, ss and ff, N = 13 and 19 and seeds 1, 2, 3. The other columns give every point at the chosen point's least reduction, 14 dB, as tt / ss / ff, each the worst over both N and the three seeds (the least and the most for `bw_mhz`). `bw_mhz`, `rj_ps` and `relock_us` are estimates from the model's noisy runs, `dj_model_pp_ps` and `lc_spur_dbc` come from its noiseless records, and losses are falls of `locked` summed over the six runs.

| Weight (LSB) | Ki (LSB) | Least reduction | `bw_mhz` | `rj_ps` | `dj_model_pp_ps` | `lc_spur_dbc` | `relock_us` | Losses | Result |
|---|---|---|---|---|---|---|---|---|---|
| 1/8 | 1/32 | none within 30 dB (DJ 20.5 ps at tt, N = 19 there) | 0.39 to 2.66 / 0.17 to 2.38 / 0.20 to 3.16 | 22.76 / 22.09 / 1887.48 | 20.5 / 7.8 / 713.8 | -44.0 / -49.4 / 9.9 | 32.00 (12 unlocked) / 32.00 (5 unlocked) / 32.00 (43 unlocked) | 0 / 0 / 27 | DJ 20.5 ps at tt; RJ 22.8 ps at tt; relock at tt; RJ 22.1 ps at ss; relock at ss; DJ 713.8 ps at ff; RJ 1887.5 ps at ff; relock at ff; losses of lock at ff |
| 1/8 | 1/64 | none within 30 dB (relock at ff, N = 19 there) | 1.83 to 2.75 / 0.13 to 2.29 / 0.16 to 2.13 | 9.34 / 8.04 / 48.94 | 8.1 / 6.8 / 13.8 | -40.3 / -43.8 / -39.2 | 10.18 / 10.54 / 32.00 (3 unlocked) | 0 / 0 / 0 | RJ 9.3 ps at tt; relock at tt; relock at ss; RJ 48.9 ps at ff; relock at ff |
| 1/8 | 1/128 | none within 30 dB (relock at ss, N = 13 there) | – / 1.08 to 1.51 / – | – / 7.06 / – | – / 5.0 / – | – / -43.8 / – | 10.05 / 11.38 / 32.00 (1 unlocked) | 0 / 0 / 0 | no noise figures at tt; relock at ss; no noise figures at ff |
| 1/8 | 1/256 | 19 dB | 0.13 to 1.52 / – / – | 9.10 / – / – | 7.2 / – / – | -39.8 / – / – | 9.47 / 10.24 / 11.71 | 0 / 0 / 0 | RJ 9.1 ps at tt; no noise figures at ss; no noise figures at ff |
| 1/4 | 1/32 | 19 dB | 3.54 to 6.23 / 2.56 to 4.27 / 1.02 to 4.45 | 5.32 / 5.74 / 14.07 | 11.3 / 9.5 / 15.0 | -43.0 / -48.0 / -39.8 | 7.31 / 8.19 / 7.92 | 0 / 0 / 0 | RJ 14.1 ps at ff |
| 1/4 | 1/64 | 14 dB | 3.29 to 6.53 / 2.37 to 4.24 / 2.26 to 4.64 | 3.97 / 3.97 / 8.34 | 11.1 / 7.8 / 13.3 | -40.9 / -46.0 / -39.0 | 7.31 / 7.71 / 7.84 | 0 / 0 / 0 | meets the rules |
| 1/4 | 1/128 | 14 dB | 2.73 to 6.45 / 1.99 to 4.06 / 1.25 to 4.19 | 3.77 / 3.90 / 7.45 | 8.9 / 6.2 / 13.1 | -40.8 / -45.4 / -38.6 | 7.31 / 7.60 / 8.50 | 0 / 0 / 0 | chosen |
| 1/4 | 1/256 | 14 dB | 2.29 to 6.43 / 0.14 to 2.80 / 0.14 to 3.79 | 4.05 / 4.22 / 7.72 | 8.3 / 5.6 / 12.3 | -40.5 / -45.6 / -38.3 | 8.03 / 9.23 / 8.51 | 0 / 0 / 0 | meets the rules |
| 3/8 | 1/32 | none within 30 dB (DJ 28.9 ps at ff, N = 13 there) | 6.22 to 8.41 / 5.01 to 7.15 / 3.94 to 6.73 | 3.54 / 3.11 / 6.76 | 15.4 / 8.9 / 28.9 | -45.7 / -45.0 / -42.3 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 28.9 ps at ff |
| 3/8 | 1/64 | none within 30 dB (DJ 18.3 ps at ff, N = 13 there) | 6.59 to 8.80 / 5.09 to 7.44 / 4.59 to 7.37 | 3.13 / 2.67 / 5.15 | 12.4 / 9.5 / 18.3 | -44.7 / -45.0 / -35.1 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 18.3 ps at ff |
| 3/8 | 1/128 | none within 30 dB (DJ 17.5 ps at ff, N = 13 there) | 6.66 to 9.04 / 5.08 to 7.46 / 4.38 to 6.94 | 2.86 / 2.59 / 4.88 | 12.0 / 7.5 / 17.5 | -43.6 / -45.7 / -34.8 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 17.5 ps at ff |
| 3/8 | 1/256 | none within 30 dB (DJ 17.5 ps at ff, N = 13 there) | 6.46 to 9.13 / 4.67 to 7.31 / 3.68 to 7.43 | 2.91 / 2.69 / 5.07 | 12.0 / 7.8 / 17.5 | -44.6 / -45.9 / -34.5 | 7.86 / 8.14 / 8.38 | 0 / 0 / 0 | DJ 17.5 ps at ff |
| 1/2 | 1/32 | none within 30 dB (DJ 18.3 ps at tt, N = 13 there) | 7.61 to 9.02 / 6.94 to 8.39 / 6.49 to 8.63 | 2.68 / 2.50 / 4.76 | 18.3 / 12.9 / 31.3 | -42.4 / -49.3 / -40.0 | 6.77 / 7.06 / 7.28 | 0 / 0 / 0 | DJ 18.3 ps at tt; DJ 31.3 ps at ff |
| 1/2 | 1/64 | none within 30 dB (DJ 29.1 ps at ff, N = 13 there) | 8.34 to 9.48 / 6.98 to 8.70 / 6.94 to 8.72 | 2.59 / 2.28 / 4.12 | 13.8 / 12.9 / 29.1 | -43.7 / -43.1 / -42.4 | 6.77 / 7.06 / 7.28 | 0 / 0 / 0 | DJ 29.1 ps at ff |
| 1/2 | 1/128 | none within 30 dB (DJ 20.5 ps at ff, N = 13 there) | 8.26 to 9.65 / 7.20 to 8.71 / 6.84 to 8.83 | 2.37 / 2.27 / 4.38 | 13.8 / 10.3 / 20.5 | -42.1 / -49.8 / -39.1 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 20.5 ps at ff |
| 1/2 | 1/256 | none within 30 dB (DJ 21.8 ps at ff, N = 13 there) | 8.38 to 9.73 / 7.23 to 8.73 / – | 2.34 / 2.35 / – | 13.8 / 12.2 / – | -38.7 / -46.4 / – | 7.86 / 8.14 / 8.38 | 0 / 0 / 0 | no noise figures at ff |
| 3/4 | 1/32 | none within 30 dB (DJ 20.8 ps at tt, N = 13 there) | 9.24 to 9.74 / 8.33 to 9.03 / 8.49 to 9.63 | 2.59 / 2.17 / 3.85 | 20.8 / 15.8 / 26.5 | -41.0 / -42.1 / -32.3 | 6.77 / 7.06 / 7.28 | 0 / 0 / 0 | DJ 20.8 ps at tt; DJ 26.5 ps at ff |
| 3/4 | 1/64 | none within 30 dB (DJ 22.9 ps at tt, N = 13 there) | 9.39 to 10.18 / 8.66 to 9.43 / 9.27 to 9.98 | 2.50 / 2.03 / 3.21 | 22.9 / 15.1 / 27.7 | -41.5 / -42.0 / -32.3 | 6.77 / 7.06 / 7.28 | 0 / 0 / 0 | DJ 22.9 ps at tt; DJ 27.7 ps at ff |
| 3/4 | 1/128 | none within 30 dB (DJ 22.3 ps at tt, N = 13 there) | 9.56 to 10.20 / 8.88 to 9.49 / 9.13 to 10.44 | 2.55 / 2.07 / 2.90 | 22.3 / 14.4 / 26.5 | -37.6 / -37.1 / -32.0 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 22.3 ps at tt; DJ 26.5 ps at ff |
| 3/4 | 1/256 | none within 30 dB (DJ 22.3 ps at tt, N = 13 there) | 9.64 to 10.39 / 8.84 to 9.54 / 9.20 to 10.29 | 2.53 / 2.20 / 2.80 | 22.3 / 14.0 / 23.6 | -38.0 / -47.5 / -31.9 | 7.86 / 8.14 / 8.38 | 0 / 0 / 0 | DJ 22.3 ps at tt; DJ 23.6 ps at ff |
| 1 | 1/32 | none within 30 dB (DJ 26.6 ps at tt, N = 13 there) | 9.50 to 10.05 / 8.91 to 9.58 / 9.53 to 10.46 | 2.44 / 2.21 / 3.98 | 26.6 / 15.9 / 29.9 | -37.6 / -40.5 / -35.7 | 5.82 / 6.06 / 6.29 | 0 / 0 / 0 | DJ 26.6 ps at tt; DJ 29.9 ps at ff |
| 1 | 1/64 | none within 30 dB (DJ 22.4 ps at tt, N = 13 there) | 9.85 to 10.11 / 9.18 to 9.63 / 10.10 to 10.74 | 2.98 / 2.28 / 4.36 | 22.4 / 17.2 / 33.7 | -33.1 / -36.9 / -39.9 | 6.77 / 7.06 / 7.28 | 0 / 0 / 0 | DJ 22.4 ps at tt; DJ 33.7 ps at ff |
| 1 | 1/128 | none within 30 dB (DJ 23.9 ps at tt, N = 13 there) | 9.83 to 10.37 / 9.27 to 9.77 / 9.82 to 10.71 | 2.75 / 2.19 / 4.37 | 23.9 / 17.2 / 29.2 | -32.9 / -36.7 / -34.2 | 7.31 / 7.60 / 7.84 | 0 / 0 / 0 | DJ 23.9 ps at tt; DJ 29.2 ps at ff |
| 1 | 1/256 | none within 30 dB (DJ 25.3 ps at tt, N = 13 there) | 9.99 to 10.29 / 9.42 to 9.78 / – | 2.95 / 2.36 / – | 25.3 / 15.9 / – | -33.6 / -36.5 / – | 7.86 / 8.14 / 8.38 | 0 / 0 / 0 | DJ 25.3 ps at tt; no noise figures at ff |

<!-- gains end -->

### Bias-path noise budget

The least reduction of the chosen point sets the budget of the bias path's noise: the density that the bias block and the DCO core's common gate nodes (`vctrl`, `vbp`, `vbn_f` and `vbp_f`) may give, at each corner and at the bands of both ends of N. The circuits are designed to the budget with 3 dB to spare. The budget lowers every offset alike, and it is what the loop needs at 1 and 10 MHz. Trials in the model with a low-pass filter on the ring's gate nodes met the aims with only 3 dB less at 100 kHz (failure log, "Bias-path noise that holds the loop out of lock"), so the 100 kHz column is the looser need. `make gains` writes this table with the gain table.

<!-- budget: written by scripts/gain_table.py; do not edit by hand -->

Run: signoff sim of the model bench at tt, ss and ff and scripts/gain_table.py, as make gains runs them, on commit 2b2257b, outside CI. Phase noise L(f) of the bias path alone, from the model bench's fit of its `.noise` run at the band nearest each N (an estimate). The budget is the measured density 14 dB lower, the chosen point's least reduction, and the circuits are built to it with 3 dB to spare.

| Corner | N | Measured, 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | Budget (dBc/Hz) | Design target, 3 dB inside (dBc/Hz) |
|---|---|---|---|---|
| tt | 13 | -57.5 / -85.6 / -112.6 | -71.5 / -99.6 / -126.6 | -74.5 / -102.6 / -129.6 |
| tt | 19 | -54.5 / -82.6 / -109.7 | -68.5 / -96.6 / -123.7 | -71.5 / -99.6 / -126.7 |
| ss | 13 | -61.6 / -89.5 / -116.2 | -75.6 / -103.5 / -130.2 | -78.6 / -106.5 / -133.2 |
| ss | 19 | -58.8 / -86.8 / -113.5 | -72.8 / -100.8 / -127.5 | -75.8 / -103.8 / -130.5 |
| ff | 13 | -53.5 / -81.8 / -109.1 | -67.5 / -95.8 / -123.1 | -70.5 / -98.8 / -126.1 |
| ff | 19 | -50.5 / -78.8 / -106.1 | -64.5 / -92.8 / -120.1 | -67.5 / -95.8 / -123.1 |

<!-- budget end -->

The DCO core meets the design target with its quiet share behind RC filters near 2.3 kHz, the fine DAC into a fine share of 4 of each stage's 30 units at 7.5 times the unit current that a whole-stage mirror would need, and long devices in the fine diode and its header copy (failure log, "Quiet and fine shares of the ring's starving devices"). In the clean-clone CI run of commit e4df7f6 the model bench read the bias path's density, an estimate from `.noise` of the extracted core with the schematic bias, at:

| Corner | N | 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | Inside the design target by (dB) |
|---|---|---|---|
| tt | 13 | -81.5 / -114.1 / -135.7 | 7.0 / 11.5 / 6.1 |
| tt | 19 | -78.9 / -111.4 / -133.0 | 7.4 / 11.8 / 6.3 |
| ss | 13 | -86.3 / -117.5 / -139.1 | 7.7 / 11.0 / 5.9 |
| ss | 19 | -83.5 / -114.6 / -136.1 | 7.7 / 10.8 / 5.6 |
| ff | 13 | -76.9 / -111.2 / -133.1 | 6.4 / 12.4 / 7.0 |
| ff | 19 | -73.9 / -108.0 / -130.0 | 6.4 / 12.2 / 6.9 |

The crossings run of the model bench at ss, -40 °C and 1.71 V is under Crossings.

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
| 0x00 | CONTROL | [4:0] `ndiv`, 13 to 19; [11:8] `prop_w`, the tracking proportional weight in eighths of a fine LSB, 1 to 15; [13:12] `ki_track`, the tracking Ki of 1/32 LSB shifted down by 0 to 3; [23:16] `bias_wait`, the length of `BIAS_WAIT` in units of 64 reference cycles (1.024 µs), 0 to 255; 0 ends the wait at once, for a bias that has been running | 0x00032213: N = 19, a quarter, 1/128 LSB, 3 units (3.07 µs) |
| 0x04 | PRESET | [5:0] band; [15:8] fine code; [18:16] gear, 0 for the relock from stored codes, 1 to 3 for the later acquisition gears (Kp = 8 to 2 LSB) and 4 for the last tracking gear | band 32, code 128, gear 0 |
| 0x08 | PRESET_INTEGRAL | [17:0] integral, 8 integer and 10 fraction bits of a fine LSB | 128.0 |
| 0x0C | COMMAND | [0] `load`: write 1 to load the presets, which skips the searches; a load during `BIAS_WAIT` is held until the wait ends | reads 0 |
| 0x10 | STATUS | [0] `locked`; [1] `cal_fail`; [2] `range_limit`; [3] `refused`, write 1 to clear; [6:4] state; [13:8] band; [23:16] fine code | read only but for `refused` |
| 0x14 | INTEGRAL | [17:0] the integral | read only |

A write whose field is out of range is refused whole: an `ndiv` outside 13 to 19, a `prop_w` of 0, a band above 63, a gear above 4, bits above 17 of PRESET_INTEGRAL, or a `load` while `en` is low. The register keeps its value, `pslverr` is high in the access cycle, and STATUS.`refused` is set until it is cleared. A new `ndiv` restarts the band search. Gains written in lock keep `locked` high: a larger weight or Ki takes effect at once, and a smaller one through the tracking gears.

A write of PRESET and PRESET_INTEGRAL followed by COMMAND.`load` with `en` high is the relock from stored codes. For this relock, load gear 0 (the reset value), as the `relock_time` figure does. After `en` has been low, a preset into gear 3 can take longer than 10 µs, and one into gear 4 does not pull in the phase and is sent back to the band search by the 512-cycle timeout. Stored codes serve a relock near the temperature at which they were read. After a large change of temperature the stored band can lie out of the fine code's reach, and the relock then goes through the band search.

The logic's `fast_charge` output drives the `fast` pin of the bias and the DCO core, which closes the switches across their filter resistors. It is high in reset and through every unit of `BIAS_WAIT` but the last, so the filters charge directly once the supply is up, whether `en` is tied high or rises later, and settle through the last unit. With the reset wait of three units the bias's output currents are within 0.05 % of their settled values at the end of the wait and 8 µs later (rows `bias_settle_wait` and `bias_settle_late`).

### The logic

The loop logic goes through the kit's stock OpenROAD flow on `sky130hd` (bench `flow`, `python3 flow/run.py`), timed at the slow and fast corners with a 5 % derate on cells and nets. `clk_ref` is timed at 16 ns and the feedback counter's `fb` at 3.5 ns, its fastest rate during band search. In the clean-clone CI run of commit e4df7f6 the routed logic had 3256 cells on a core of 66,334 µm², and the flow estimated 4.73 mW at the typical corner with its default switching activity (with `fb` at 286 MHz). The loop's `power` row is the transistor run's supply power and leaves the logic out, so the two add up to about 12.9 mW at tt against the 14 mW limit.

### The DCO core layout

The DCO core (the ring, its band banks and changeover switches, the fine DAC, the proportional cells, the dump follower and the quiet share's filters) is drawn by `layout/dco_core.py`, a gdstk script for this block alone, which takes every device and size from the schematic, on 210.9 × 234.2 µm. The three stages sit side by side, each with its node's band bank above it. The bias, the fine DAC and the control inputs lie below the ring, and the band, select and enable lines and `vctrl` reach the ring along its left edge, away from its nodes. The quiet share's filters stand in a block of their own at the right: the MOS filter capacitors, the high-resistance poly strings as straight segments joined in metal, and the switches that charge the filters while the logic's `fast` is high, each with its charge canceller, with `vbn_f` and `vbp_f` entering the ring at its right edge. `doc/img/dco_core_layout.png` is drawn from the GDS by `doc/img/dco_core_layout.py`.

![DCO core layout](doc/img/dco_core_layout.png)

`signoff/dco_core.toml` checks the layout: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic's extraction and netgen, and a capacitance-only extraction. Its bench `core_tune` runs both ends of the range on the extracted core and the same deck on the schematic, which carries no wiring. Every bench of `signoff/gatherclock.toml` simulates the extracted core, with each set of parallel fingers merged into one device (`layout/merge_fingers.py`). In the clean-clone CI run of commit e4df7f6, DRC, LVS and extraction passed and `core_tune` read:

| Figure (extracted layout) | tt | ss | ff |
|---|---|---|---|
| Top band at code 255 | 2134.3 MHz | 1682.9 MHz | 2726.2 MHz |
| Bottom band at code 0 | 462.0 MHz | 347.9 MHz | 595.0 MHz |
| Top band, extracted against schematic | 0.779 | 0.802 | 0.739 |
| Bottom band, extracted against schematic | 0.932 | 0.942 | 0.914 |

The drawn ring's top band runs at 0.74 to 0.80 of the schematic's, because the ring nodes carry about 69 fF of wiring each, and the failure log gives the cause. The top of the output range still holds at ss with 42 % to spare.

### Crossings

`make crossings` runs each block bench and the model bench once at ss at -40 °C and 1.71 V and at ff at 105 °C and 1.71 V, where process and temperature pull against each other. It ran on commit d8bfb8f, with the extracted DCO core, the schematic bias and the logic's fast charge, outside CI. The model bench runs N = 19 at ss cold and N = 13 at ff hot, as at the ss and ff corners.

| Figure | ss, -40 °C, 1.71 V | ff, 105 °C, 1.71 V | Limit at the corners |
|---|---|---|---|
| Lowest frequency, band 0 at code 0 (extracted core) | 281.6 MHz | 609.4 MHz | ≤ 812.5 MHz |
| Highest frequency, band 63 at code 255 (extracted core) | 1696.1 MHz | 2153.1 MHz | ≥ 1187.5 MHz |
| Least band overlap, share of the fine range | 0.538 | 0.240 (misses) | ≥ 0.25 |
| Largest band step | 6.44 % | 4.55 % | |
| Bias starts from slow and fast supply ramps (schematic) | 1 | 1 | 1 |
| Bias current's error at the end of the wait (schematic) | 0.071 % (misses) | 0.018 % | ≤ 0.05 % |
| The same, 8 µs later | 0.048 % | 0.009 % | ≤ 0.05 % |
| Divider counts N = 13 to 19 at 1.1 times the top frequency | 1 | 1 | 1 |
| Phase detector senses early and late | 1, 1 | 1, 1 | 1 |
| Output duty, buffer bench without mismatch | 51.7 % | 51.4 % | 45 to 55 % |
| Dump amplifier's tail headroom | 135.1 mV | 155.4 mV | ≥ 100 mV |
| Dump node against `vctrl` | 1.2 to 12.2 mV (misses) | -2.7 to 1.0 mV | ±3 mV |
| Relock from presets (model) | 8.26 µs | 10.85 µs (misses) | ≤ 10 µs |
| Random jitter (model estimate) | 1.73 ps | 2.31 ps | ≤ 12 ps |
| Falls of `locked` in a million noisy cycles (model) | 0 | 0 | 0 |
| Bias path L(100 kHz), L(1 MHz), L(10 MHz) at the N = 13 band (estimate) | -77.6 / -110.1 / -131.7 dBc/Hz | -87.7 / -120.4 / -142.0 dBc/Hz | ss budget -75.6 / -103.5 / -130.2, ff budget -67.5 / -95.8 / -123.1 |
| The same at the N = 19 band | -75.1 / -107.6 / -129.1 dBc/Hz | -85.1 / -117.9 / -139.5 dBc/Hz | ss budget -72.8 / -100.8 / -127.5, ff budget -64.5 / -92.8 / -120.1 |

Four figures miss at the crossings. The band overlap at ff hot misses as in every run at that crossing. At ss cold the bias's reference diode charges its filter more slowly, so after a 100 ns supply ramp or a rising `en` the current still lags when the switch opens, and at code 0 the dump follower's output runs out of headroom (-18 mV), so the dump node sits 12 mV above `vctrl`. At ff hot the model's relock at the N = 19 band takes 10.85 µs, of which the three-unit wait is 3.1 µs. The transistor loop was not run at the crossings. The misses are listed under `crossings` in `signoff/pending`.

The rows that are not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45, Icarus Verilog, Verilator, and the sign-off command `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Both commands below first run `scripts/install_deps.sh`, which installs the Debian packages that the build uses (CMake, g++, GoogleTest, FFTW) when they are missing, and so needs root. The phase-noise plot also needs `gnuplot-nox`.

| Command | What it does |
|---|---|
| `make loop` | Builds the tools and the logic's co-simulation model, draws and extracts the DCO core, then runs the loop bench at tt: the block fits, the pre-runs, and the 56-cycle transistor run with the settling run in ngspice beside it, and prints its figures (in a `signoff sim` run of 96cdc65 at tt, the transistor run took 20 CPU-minutes and the settling run 18; the block fits and pre-runs take about 20 more). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make check` | Runs the unit tests, the Icarus logic bench with the reset test's self check, and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`make layout` draws the DCO core into `build/gds/dco_core.gds` and writes its extracted netlists to `build/extracted/`. One target runs each bench at one corner: `make model`, `make dco_tune`, `make core_tune`, `make buffer`, `make divider`, `make bias`, `make bbpd`, `make ring_noise` and `make logic`. `make gains` runs the model bench at tt, ss and ff and writes the gain table and the bias path's noise budget into this README (about 25 minutes of wall time on eight cores). `make flow` takes the logic through the kit's OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, about 25 CPU-minutes). `make loop-full` runs the whole transistor loop from its presets to 64 held cycles (70 to 82 CPU-minutes a corner), and `make crossings` runs each block bench once at ss at -40 °C and at ff at 105 °C and 1.71 V. The benches that set no row of the specification (the full loop, the phase detector's metastability search, the ring noise estimate and its check, and the DAC mismatch run) are configured in `benches/characterisation.toml` and run only from these targets, not in CI. `make char` writes the kit's gm/ID and inverter delay tables to `build/char/`.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command, which this project needs and does not contain. The locked limits are in `signoff/*.limits.toml` and are copied unchanged. The design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. While rows are open, the verdict is `SIGNOFF OPEN` and every failing item stands in `signoff/pending` with its reason.

Four planted faults in `tests/faults/` are applied by `signoff` to a copy of the project, and each must turn a passing check into a failing one:

| Fault | Slip | Caught by |
|---|---|---|
| `dco_bit6_cells` | bit 6 of the fine DAC with 64 unit cells instead of 128, drawn and extracted | row `carry_kick` |
| `prop_cell_steering` | the quarter-LSB proportional cell's two steering gates swapped, drawn and extracted | row `relock_time` of the model |
| `logic_rail_direction` | the logic stepping the band away from the rail that the fine code drifted to | row `logic_bench` |
| `fault_layout` | the largest band bank of stage 1 without the via between its plate and its switches, in the layout script | LVS of `dco_core` |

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
| `layout/` | The DCO core's layout script (gdstk), the script that draws and extracts it, and the merging of the extraction's parallel fingers for the PLL benches. |
| `char/` | The script that writes the device tables used for sizing. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | The design review table, the failure log and plots. |
