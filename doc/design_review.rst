Design review of the plan
=========================

The plan was reviewed before any circuit was drawn. Each fault below was found by working a concrete case through the plan by hand, and each row gives the failing case, its severity, the fix now in the design, and the test or run that covers it. Where the covering part is not built yet, the row says so and names its key in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A shift from Kp = 16 straight to tracking leaves up to 120 ps of phase and 0.75 LSB of integral error. Tracking removes about 5 ps a cycle, so 21 to 42 equal decisions follow and the loss-of-lock detector fires again.
     - high
     - Acquisition gears Kp = 16, 8, 4, 2 with Ki scaled, each held until no run of more than 6 equal decisions in the last 16. Loss of lock is armed only while ``locked`` is high.
     - Logic bench: 24 shifts into tracking over all six limit-cycle phases and both integral extremes, with no loss of lock in 256 cycles (the Icarus bench), and relock from presets over 16 start phases at N = 13 and 19 on the tt and ff parameter files (the ``logic`` bench). The model bench's relock over 64 start phases (row ``relock_time``).
   * - R2
     - Relock through ``BIAS_WAIT`` and fixed 64-cycle windows takes about 520 cycles (8.4 µs) at the worst start phase, and one retry exceeds 10 µs. The transistor run could end before ``locked``.
     - high
     - A preset write with ``en`` high skips the searches and starts in a chosen gear (a load during ``BIAS_WAIT`` is now held until the wait ends, see B1). Windows slide. ``bias_wait`` is a register, now counted in units of 64 cycles and 2 units by default (see B1). Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to the programmed gains (an eighth and 1/256 LSB at reset), because the integral error left by the last acquisition gear took hundreds of cycles and of picoseconds to clear at the small gains. The transistor run of the two-run form starts in lock at measured codes and prints its CPU time.
     - The ``logic`` bench's relock case (16 start phases at N = 13 and 19, tt and ff parameter files) and the model bench's relock over 64 start phases at N = 13, 19 and the corner's N (row ``relock_time``). The loop bench prints its CPU minutes.
   * - R3
     - At N = 13 to 15 ``fb`` is high for a third of its period, so a level-sampling detector pulls the integral the wrong way once the DCO is more than 3·Kp LSB fast. After a band search the residual can be 60 to 120 LSB.
     - high
     - ``FINE_SEARCH`` after ``BAND_SEARCH`` leaves the start within 12 LSB. The model samples the level of ``fb`` at its measured duty.
     - The ``logic`` bench's cold starts at N = 13 and 19, which check that the search leaves the start within 12 LSB, on the tt and ff parameter files, and the Icarus bench's cold start with ``fb`` high a third of its period, 60 LSB below code 128. The model's detector samples ``fb`` at the duty measured in the top level (``fb_high_fraction``).
   * - R4
     - A beta-multiplier current goes as 1/(µR²), so the ring's frequency rises with temperature and the slow corner can be the fast one. 32 bands cover at most a 1.85× spread.
     - high
     - 64 bands of at most 5 % each. A bias whose temperature behaviour keeps the DCO's spread within 1.9×.
     - ``dco_tune`` at tt, ss and ff in sign-off. The bias bench shows a current spread of 1.94× between ss at -40 °C and ff at 105 °C, so the compensated bias is still open (``bias_spread``). ``make crossings`` on the extracted core at 362f00f read a range of 293.6 to 1773 MHz at ss, -40 °C and 617.8 to 2180 MHz at ff, 105 °C, 1.71 V, both covering 812.5 to 1187.5 MHz, and the DCO's spread between them at fixed codes as 1.23× to 2.10×.
   * - R5
     - A 5 % margin on the top target is lost to an extraction slowdown of 0.45 to 0.8.
     - high
     - Schematic targets with estimated wire loads: top ≥ 1485 MHz and bottom ≤ 690 MHz at every corner. The first extraction calibrates the estimates.
     - ``dco_tune`` with wire loads at every corner. The extracted core is not drawn yet (``dco_core_layout``, ``dco_core:spec:range_high_drawn``).
   * - R6
     - During band search the DCO visits bands far above the target, and a divider sized for 1187.5 MHz miscounts there.
     - medium
     - The divider works to 1.1× the DCO's highest frequency at the same corner.
     - Row ``divider_counts``: the divider bench measures the top band at the corner and counts every N from 13 to 19 at 1.1× that frequency.
   * - R7
     - Band search at ``fine`` = 128 cannot reach the outer 4 % of an end band, so it reports ``cal_fail`` although a code would lock.
     - high
     - ``FINE_SEARCH`` decides reachability, and ``cal_fail`` is set only when the target lies outside the chosen band's fine range. At an end band a rail sets ``range_limit`` and tracking continues.
     - The ``logic`` bench's ``cal_fail`` cases at the top band 1 %, 0.2 % and 0.05 % short of the target and at the bottom band as far fast, and ``range_top`` and ``range_bottom`` (an end band's rail sets ``range_limit`` and keeps tracking). The Icarus bench reaches the top band's target only above code 128 and the bottom band's through the adjacent band.
   * - R8
     - Opening one stage and shaping its spectrum directly reads the ring 4.8 dB low, because the delay-line spectrum of the relation is that of the whole three-stage line.
     - high
     - S_DL = 3·S_stage, with two-sided spectra integrated over both sidebands.
     - Unit tests of ``pnoise``: a flat stage spectrum gives three times the shaped ring spectrum within 0.1 dB, and the tt estimate agrees with the compact equations within 3 dB.
   * - R9
     - A second register between ``early`` and ``fine`` makes the latency two cycles and the limit cycle 5·Δt_p.
     - medium
     - ``fine`` and ``prop_up`` are registered straight from ``early``.
     - Logic bench latency case in every gear and in tracking, and the co-simulation demo deck (``prop_up`` one reference edge after ``early``). The transistor loop prints ``dj_pp_ps``.
   * - R10
     - A proportional step of 1 LSB (5 ps a cycle) gives an effective bandwidth of 4 to 8 MHz, not 2 MHz.
     - medium
     - A separate proportional cell in ``dco_core`` sets the tracking step independently of the fine span, from an eighth of an LSB up, and the tracking gains are register fields chosen in the model (G3).
     - The gain table in the README and row ``loop_bandwidth`` (the model bench's ``bw_mhz``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock a 256-cycle count reads 255, 256 or 257 at random, so a rail check that steps the band toward the counted error goes in a random direction. A step the wrong way leaves the target out of reach and ``FINE_SEARCH`` sets ``cal_fail`` on a working clock.
     - high
     - The rail gives the direction: the high rail selects the next faster band and the low rail the next slower one.
     - The ``logic`` bench's ``rail_high`` and ``rail_low`` cases (a slow drift to each rail steps the band toward it and locks there) and the Icarus bench's rails case.
   * - S2
     - With presets from another temperature the DCO runs 10 % fast. ``fb`` at 1.1× the reference gives alternating runs of about five decisions, so every gear is quiet and ``locked`` rises on a wrong frequency.
     - high
     - Before ``locked`` rises, 64 ± 1 ``fb`` edges must fall in 64 reference cycles, and the count is repeated in ``TRACK``. A mismatch starts ``BAND_SEARCH``.
     - The ``logic`` bench's ``lock_count`` case (counts of 63 and 65 lock, 62 and 66 start ``BAND_SEARCH``) and its ``preset_fast`` and ``preset_slow`` cases (a ring 10 % off starts ``BAND_SEARCH`` before lock). The transistor window requires exactly N output edges in every held cycle.
   * - S3
     - With band steps of 5 % and codes 128 to 255 adding 4 %, binary band search can settle one band low, where code 255 falls short of the target, and ``FINE_SEARCH`` sets ``cal_fail``.
     - high
     - Keep the band whose count at code 128 lies nearest the target, and try the adjacent band before ``cal_fail``.
     - The ``logic`` bench's cold starts check that the search keeps the band nearest the target or its neighbour, and the Icarus bench tries the adjacent band when the nearest misses.
   * - S4
     - A supply step that needs 48 LSB more than the rail allows gives 16 late decisions, ``locked`` falls, and no state leads on to ``BAND_SEARCH``. The loop stays unlocked until reset.
     - high
     - Loss of lock, now two cycle slips of ``fb`` against the reference, enters ``ACQUIRE`` with a timeout that leads to ``BAND_SEARCH``. The same timeout applies in ``TRACK`` before lock, after a preset write and after every search.
     - The ``logic`` bench's ``slip_loss`` case (a 1 % step drops lock within 256 cycles and the loop locks again through the band search) and its ``timeout`` case (512 cycles from ``ACQUIRE``, from ``TRACK`` and from a loss of lock).
   * - S5
     - An on/off proportional cell of w LSB moves the DCO by only ±w/2 about its mean, which halves the planned 2.5 ps step and the 2 MHz bandwidth.
     - medium
     - The weights are doubled, to w = prop_w/8 LSB from four cells of ⅛, ¼, ½ and 1 LSB, so that a decision moves the DCO by ±w/2.
     - ``dco_core`` and the logic's ``prop_w`` field. The DCO bench prints the 1 LSB cell's step at the middle band, and the model bench prints each cell's step at the loop's band.

Review of the first loop
------------------------

The first landing was reviewed by reading its netlists, benches, logic and measurement code and by simulating in copies of the project. Rows whose fix or test is still to come name their key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A band capacitor whose switch is off floats, dips below ground with its node and is pumped up through the switch's junction. At ss the ring drifted 2.2 MHz in 2 µs at held codes and 3.7 MHz after a band switch, faster than tracking follows.
     - high
     - A changeover NMOS per bank and stage shorts an open plate to its node.
     - The ``band_drift`` bench at every corner holds the codes for 2 µs after a switch from band 0 to the loop's band and prints the drift from 100 ns on (rows ``band_drift`` and ``band_drift_total``). In ``signoff sim`` runs the drift was within 0.002 MHz and the steepest rate under 0.04 MHz/µs at every corner, against 0.71 MHz/µs that tracking follows at ss.
   * - F2
     - The fine DAC and the proportional cell reach the ring through two poles (``vctrl`` 1.5 ns, ``vbp`` 4.6 ns at tt), so a quarter to a third of a proportional step lands in the next reference cycle.
     - high
     - Measured at the corner and used in the model: the model and loop benches turn the proportional cells on in a settled run of the DCO at the corner, fit each step and the lag, and print the lag with the share of a proportional step that lands in its own reference cycle. At the chosen gains the lag does not set the DJ (G2), so the circuit keeps its two poles.
     - The model bench prints ``lag_ns`` and ``prop_in_cycle_pct`` at every corner; the transistor loop prints DJ.
   * - F3
     - Crossing code 127↔128 kicks the phase 7 to 10 ps, because the dump node sits 31 to 47 mV above ``vctrl``.
     - medium
     - A PMOS follower, its gate set by an amplifier, holds the dump node within 3 mV of ``vctrl``, and each bit is steered make-before-break by a latch of cross-coupled NOR gates. The latch doubles the simulation time of every deck that holds the DCO.
     - The ``carry_kick`` bench at every corner steps the code across 127↔128 both ways (row ``carry_kick``, at most half of one proportional decision). In ``signoff sim`` runs the worst kick fell from 7.2, 6.7 and 9.3 ps to 1.3, 1.2 and 3.5 ps at tt, ss and ff, 0.20 to 0.35 of a decision.
   * - F4
     - The DAC cells use ``m`` without ``mult``, so a mismatch run draws one threshold per array.
     - medium
     - ``mult`` on every arrayed device of the core, so each DAC bit draws its own mismatch scaled to its size.
     - The ``dac_mismatch`` bench (``make dac_mismatch``) measures the DCO at band 42 at tt on both sides of each major carry over 12 mismatch samples. In its one run the DNL spread was 0.84, 0.55 and 0.68 LSB (one sigma) at codes 64, 128 and 192, the worst was 1.90 LSB, and 3 samples stepped slightly down at a carry (``dac_dnl``).
   * - F5
     - CI went green although the loop bench timed out at every corner, and the pending reasons described runs that never finished.
     - high
     - The benches spend no time where no figure is read, benches that set no row run as make targets, and CI prints the CPU minutes of ``make check`` and of each loop corner. A full transistor loop run costs about 40 CPU-minutes a corner, so every corner uses the specification's two-run form: the model's settling run from the presets, and 40 reference cycles on transistors started in lock. The full run stays a make target (``make loop-full``).
     - ``.ci/run``.
   * - F6
     - README figures that no run made.
     - medium
     - The results table is written by ``scripts/results_table.py`` from the run's own ``spec/values.csv`` and the rows of the configuration, and names the run.
     - The README's results section.
   * - F7
     - The listed miss of the compact equations named the wrong cause. The whole gap is flicker of the inverter NMOS during the falling edge, which the equations do not sample.
     - low
     - The pending reason is corrected, and the white and flicker parts are tested apart against eqs. (3.16) and (3.17). A stage whose noise acts for exactly one stage delay at sensitivity 1/I_D meets both within 0.1 %. On the committed tt case the white part lies 0.83 dB above the equations (bound 1 dB) and the flicker part 3.8 dB above (bound 0 to 6 dB, because the inverter NMOS is noisier ahead of the crossing and its flicker adds in amplitude).
     - ``pnoise.Estimator.WhitePartEqualsCompactOverOneStageDelay``, ``FlickerPartEqualsCompactOverOneStageDelay``, ``BenchCaseWhitePartAgreesWithCompactEquations`` and ``BenchCaseFlickerPartAboveCompactEquations``. ``ctest:pnoise.Estimator.BenchCaseAgreesWithCompactEquations`` stays a listed miss.
   * - F8
     - Swapped currents in the compact equations, and a crash in the noise tool's failure tests, pass every test. No test pins the committed case's figures.
     - low
     - The compact equations are tested with unequal currents and noise on each side, in both orders. Every failure test of ``gcnoise`` requires exit status 2, which its usage text gives. A case line naming a negative bias point crashed the tool or passed, and is now refused. The committed tt case's printed figures are held within 0.1 dB and 0.5 %. Fifteen bugs planted in copies of the estimator were each caught by at least one test, six of them by none of the tests before.
     - ``pnoise.Estimator.CompactEquationsUnequalCurrentsBothOrders``, the ``pnoise.Cli`` failure tests, ``pnoise.Cli.NegativePointIndexFails`` and ``pnoise.Cli.BenchCaseFigures``.
   * - F9
     - The behavioural DCO lag and the divider delays are constants fitted on other runs.
     - medium
     - The model and loop benches fit every model parameter at the corner inside their own command: the oscillator table, the proportional step, the lag, the carry kick, the divider's delay and duty, the detector's offset, and the ring's noise. The loop bench's settling run takes its behavioural DCO and divider from the same fits.
     - The model and loop benches print the fitted values they use.
   * - F10
     - No configuration judges the drawn core's row.
     - medium
     - ``signoff/dco_core.toml`` names the core's layout, drawn by ``layout/dco_core.py``, and runs ``core_tune`` on its extraction at tt, ss and ff.
     - ``signoff run signoff/dco_core.toml`` in CI: DRC, LVS, extraction and row ``range_high_drawn``, with the planted fault ``fault_layout``.
   * - F11
     - The bias bench loads ``iref_dac`` with 256 units where the DCO has 174, without the mirrors' gates.
     - low
     - Each output carries its real diode and the gates that it drives.
     - Row ``bias_starts``.
   * - F12
     - Device bypass in the loop deck made 7.7 ps rms of ``fb`` period wander and a frequency that depended on the time step.
     - high
     - ``bypass=0`` in the loop decks, and in the tuning bench's, the phase detector's and the divider's decks that the model's block fits share, and 50 steps a DCO cycle. The loop decks keep ``xtrtol=7``: ngspice lowers the truncation tolerance from its default of 7 to 1 when XSPICE devices are present, and this option holds it at 7, the value that the block decks use.
     - The ``step_convergence`` bench at tt (rows ``step_converged``, ``step_decks`` and ``step_wander``). In a ``signoff sim`` run the DCO alone moved 0.019 % from 100 to 200 steps a cycle and 0.105 % from 50 to 200, and its divided period wandered 0.048 ps rms at both 50 and 200 steps. The oscillator decks of the model's block fits at tt, ss and ff, run by hand with the start-up file that ``signoff`` writes, gave the same frequencies at code 128 and with the proportional cell up, to the last printed digit, with ``bypass=0`` as at ngspice's default.
   * - F13
     - The loop bench's lock criterion passed a loop slipping hundreds of picoseconds.
     - medium
     - ``locked`` also needs the window's edge total and a phase drift of ``fb`` within 25 ps. In the two-run form the held window is the 16 cycles before the reference step.
     - The loop bench prints ``count_total`` and ``phase_drift_ps``.
   * - F14
     - The Icarus logic bench misses four of sixteen single changes to the RTL and checks against the plan's gains.
     - medium
     - The ``logic`` bench runs the Verilated logic in the C++ loop model with the gains, lag, carry kick, noise and drift of the tt and ff parameter files, and checks each rule at its boundary: lock counts of 63 and 65 lock while 62 and 66 start ``BAND_SEARCH``, three sign changes in the last gear's window hold lock off and the fourth raises it, one slip in lock keeps it and two drop it, a tracking gear shifts on its third change in 32 decisions, the 512-cycle timeout, 256 cycles at a rail, and loss of lock only while ``locked`` is high.
     - The ``logic`` bench (rows ``logic_bench`` and ``logic_cases``) and the Icarus bench. Single changes to the new rules, each applied to a copy of the RTL (the slip limit, the lock and settle change counts, the handover and its sign, the Ki shift, the weight floor, the window restart, lock in any gear, loss of lock into gear 2, and the gear not reset after a loss or a search), each failed the Icarus bench. A change of the lock detector's first-decision guard cannot be seen, because that flag leaves the window exactly as the window fills.

Review of the model and corners
-------------------------------

The landing that built the C++ loop model, the full logic, the flow and the two-run form at tt, ss and ff was reviewed by reading its netlists, benches, logic and model code, by running the model on the parameter files of a clean-clone CI run with other gains, lags and tables, and by running the full transistor loop at tt, ss and ff. Figures below that name no other run come from ``signoff sim`` runs of the benches named, on the schematic, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ``rj_ps`` was mostly the limit cycle: at tt a noisy run read 4.85 ps and the same run without noise 4.45 ps.
     - high
     - The model's noise run has a noiseless twin with the same seed, start, gains and test tones. ``rj_ps`` is the random part, sqrt(tj² - dj²) over 10 kHz to 30 MHz, ``tj_ps`` the total, ``dj_model_pp_ps`` the worst 16-cycle peak to peak of a noiseless record without tones over 65,536 cycles, and ``lc_spur_dbc`` the largest tone of that record.
     - Unit tests of the split (a triangle with seeded white noise split within 5 %, two equal records giving zero), of the 16-cycle window and of the spur reading. The model bench prints the five figures at every corner (row ``random_jitter`` reads ``rj_ps``).
   * - G2
     - The transistor window started at the dither's first state and read DJ low, 17.9 to 26.2 ps against the model's long-run 12.4 to 29.7 ps.
     - high
     - The model searches starts within two tracking Ki steps and a picosecond of the lock point for the worst DJ in the window's held cycles, and the window starts there; the loop bench prints the model's long-run DJ beside the window's. At the chosen gains the lag does not set the DJ: on the schematic, cutting it from 5.0, 6.3 and 3.9 ns to 0.3 ns in the model moved ``dj_model_pp_ps`` from 5.7, 5.0 and 13.1 ps to 6.7, 6.1 and 13.4 ps at tt, ss and ff, and on the extracted core (the model bench's parameter files of the ``signoff run`` of d2e28ff) cutting 7.4, 9.6 and 6.2 ns to 0.3 ns moved it from 9.0, 3.6 and 11.0 ps to 9.4, 4.8 and 13.4 ps, so the circuit keeps its two poles.
     - The loop bench at every corner (``dj_pp_ps``, ``model_dj_long_pp_ps``) and ``gcmodel noise`` on the model bench's parameter files.
   * - G3
     - The proportional step was about ten times what 2 MHz needs, so the loop lived in its limit cycle; the run-length lock rules never locked or never held with small gains and noise.
     - high
     - Tracking weight (``prop_w``, eighths of an LSB from four cells of ⅛ to 1 LSB) and Ki (``ki_track``, 1/32 to 1/256 LSB) are CONTROL fields. Tracking gears start at 1 LSB and Ki 1/32 LSB and halve both, each once it dithers, down to the programmed gains, handing each change of the weight's mean to the integral. Lock needs 4 sign changes in the last gear's 64 decisions and the count check; loss of lock is two cycle slips of ``fb``. The gain table in the README picks an eighth and 1/256 LSB, the reset values. On the extracted core (``signoff run`` of d2e28ff, outside CI) the model reads 1.71, 1.14 and 3.27 MHz at tt, ss and ff, DJ 9.0, 3.6 and 11.0 ps, relock within 6.4 µs, and no loss of lock in a million noisy cycles; on the schematic the same point read 2.08, 1.11 and 2.02 MHz.
     - The gain table (``make gains``), rows ``false_lock_losses`` and ``loss_found``, the ``logic`` bench's rule cases, and the transistor loop at tt, ss and ff with the chosen gains.
   * - G4
     - ``agreement_pct`` replayed the transistor decisions up to the step and compared only the recovery, so a model with twice the lag passed.
     - medium
     - ``agreement_pct`` also compares the limit cycle before the step: the model runs free from the same start, and its ``fb`` phase peak to peak over the held cycles is compared with the window's. The loop bench prints the model settling run's lock cycle.
     - Row ``model_agreement`` at every corner (``recovery_agreement_pct``, ``limit_cycle_agreement_pct``).
   * - G5
     - The settling run of the two-run form was the C++ model, with an ideal level sampler for the detector.
     - medium
     - The loop bench's settling run is ngspice with a behavioural oscillator and divider, fitted at the corner from the bench's own block fits, beside the transistor detector, bias and output buffer and the co-simulated logic. It runs beside the transistor window, and the model's settling run from the same start is printed next to it.
     - The loop bench at tt, ss and ff in the clean-clone CI run of 8b8f434: ``locked`` rose at cycles 196, 223 and 190 in ngspice against 204, 222 and 190 in the model and held 64 cycles, for 19.5, 19.6 and 14.6 CPU-minutes.
   * - G6
     - ACQUIRE after a search had no timeout, so a target just past an end band hung with ``locked``, ``cal_fail`` and ``range_limit`` low.
     - high
     - Every entry to ``ACQUIRE`` arms the 512-cycle timeout, and a timeout after a search that ended within 32 LSB of an end band's outer rail sets ``cal_fail`` and holds.
     - The ``logic`` bench's ``cal_fail`` cases with the top band 0.2 % and 0.05 % short of the target and the bottom band as far fast, each ending in ``cal_fail`` within 8,000 cycles of ``en`` on the tt and ff parameter files.
   * - G7
     - The dump follower's amplifier had no headroom: its tail sat 64 to 84 mV from the supply at ss and collapsed at ss, -40 °C, 1.71 V.
     - medium
     - An NMOS pair on a tail of 16 DAC units, its loads mirrored to a wider follower.
     - Rows ``dump_tail_headroom`` (at least 100 mV past saturation) and ``dump_offset`` (within 3 mV) at every corner, from the ``dump_headroom`` bench: 146 to 227 mV and -0.8 to +1.4 mV. At the crossings the bench read 135 to 250 mV and -2.0 to +2.6 mV.
   * - G8
     - The logic bench ran on a tt parameter file older than the DCO core, whose header named no run, and there was no ff file.
     - medium
     - ``make logic-params`` writes the tt and ff files from the model bench with a header naming the run, and the bench runs on both.
     - The ``logic`` bench (``scripts/logic_bench.sh``), 26 cases on each file.
   * - G9
     - This table said "not built" for parts that were built and named pending keys that did not exist.
     - low
     - Each row names its case or run.
     - This table.
   * - G10
     - The README had no port table or register map, and a machine without OpenROAD-flow-scripts, ``openroad``, ``yosys`` or ``patch`` failed about 50 minutes into ``make check``.
     - medium
     - ``scripts/install_deps.sh`` checks the machine's tools and the flow before anything runs. The README gives the IP's ports and registers.
     - ``deps.MissingToolFailsAtOnce``, which takes each tool off ``PATH`` in turn.
   * - G11
     - ``make check`` took 333.8 CPU-minutes, about three hours on two cores.
     - high
     - A deck that two benches run alike at one corner (the model's block fits, which the loop bench also takes, and the coarse table, which the tuning bench also takes) runs once and is kept under a key of its text and included files. Every transient deck but the behavioural ones uses the KLU solver. The block fits run four decks at a time, and the settling run goes beside the transistor window. Every bench prints its CPU minutes. The budget is not met yet (``cpu_budget``).
     - ``.ci/run`` prints the CPU minutes of ``make check`` and a table of every bench's CPU minutes at each corner, the planted faults' runs included (``scripts/cpu_table.py``, tested by ``scripts.CpuTable``). The clean-clone CI run of 8b8f434 spent 400.5 CPU-minutes in ``make check``, against 537.3 in that of 1e77ab5.
   * - G12
     - A spare three-stage buffer on ``ck2`` burned about 0.45 mW to give the taps equal loads.
     - low
     - ``ck2`` drives a copy of the buffer's first stage into the gates of a copy of its second, with ``ck0``'s route.
     - Rows ``power`` and ``duty_loop`` of the transistor loop, and ``duty_mismatch``.
   * - G13
     - ``make loop-full`` read ``locked = 0`` at tt and ss because its 180 cycles left fewer than the 64 held cycles after the logic locked.
     - medium
     - The full run goes on until ``locked`` has held 64 cycles, with at most 400 cycles to the rise, and reads every figure over those 64 cycles. It starts, as the settling run does, 300 ps from the detector's balance point, which it fits itself.
     - ``make loop-full`` at tt, ss and ff on commit 70e52fb (``signoff sim`` runs, extracted DCO core): ``locked`` rose at cycles 193, 210 and 194 and held, with DJ of 7.91, 5.67 and 13.42 ps; the README gives every figure.

Review of the filtered bias
---------------------------

The RC filter on the bias's output mirrors and the start-up wait that it needed were reviewed by simulating the bias with the bias bench's loads at five transistor corners, three resistor corners, -40, 27 and 105 °C and 1.71, 1.8 and 1.89 V, and by running the sequencer in Icarus. The figures in the fix column come from transients of the bias with the same loads at tt, ss at -40 and 105 °C and 1.71 V, and ff at 105 °C and 1.71 V and at -40 °C and 1.89 V, run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A preset load skipped ``BIAS_WAIT``, so a relock from stored codes written right after ``en`` rose started with the DCO's reference current near zero. With a 12 µs filter it was still 56 to 81 % short 10 µs after ``en``.
     - high
     - A one-shot from ``en`` closes an lvt switch across the filter resistor, so the 20 µA copy charges the 9 pF directly. The current is within 0.03 to 0.31 % of its final value 2 µs after ``en`` at every corner above. The logic holds a load that arrives in ``RESET`` or ``BIAS_WAIT`` until the wait ends, and the wait is 2 units of 64 cycles (2.05 µs) at reset. A ``bias_wait`` of 0 ends the wait at once, for a bias that has been running; the transistor loop decks set it, because their bias starts at its operating point.
     - The Icarus logic bench (a load held through the wait, and one dropped when ``en`` falls), the model's relock through the held load (row ``relock_time``), and row ``bias_starts``.
   * - B2
     - An ``en`` pulse shorter than a reference cycle, which the logic's synchroniser can miss, emptied part of the filter and left the current 20 to 33 % low for tens of microseconds while the logic stayed in lock.
     - medium
     - A low pulse resets the one-shot faster than it empties the filter, so the switch closes again. An 8 ns pulse leaves the current within 1 % after 0.6 to 0.75 µs.
     - Hand transients only. No bench row drives a glitch on ``en``.
   * - B3
     - The bias drew 0.424 mW at ff, 105 °C and 1.71 V with low resistors, against the 0.4 mW that the architecture allots it at typical (0.384 mW before the filter).
     - low
     - None yet. The allotment is at the typical corner, where the bias draws 0.324 mW, and the spread belongs to ``bias_spread``.
     - Row ``power`` (typical, whole PLL) and ``bias_startup`` (``power_mw``). Listed under ``bias_spread``.
   * - B4
     - The bias bench read the current 30 µs into a 40 µs enable pulse, before a 12 µs filter had settled.
     - low
     - The fast charge settles the current within a microsecond of ``en``, and the bench reads 0.6 to 0.75 µs to 90 %.
     - Row ``bias_starts`` at tt, ss and ff.

Review of the bias-path noise plan
----------------------------------

The plan for the bias-path noise (failure log, "Bias-path noise that holds the loop out of lock") was reviewed before any of it was drawn. The reviewer edited the extracted netlists of ``signoff sim`` runs of the model bench, ran ``.noise``, operating points and transients of them with the committed bias, and ran ``gcmodel`` on the resulting parameter files, all outside CI. "2×" and "3×" are the plan's edits with the reference chain at two and three times its current. The plan was not built. The DCO core was split into quiet and fine shares instead (failure log, "Quiet and fine shares of the ring's starving devices"), and each row says how that core answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 30 pF filter for the 3 kHz pole is only partly charged by the 1.2 to 2.2 µs one-shot, and the rest settles through 1.5 MΩ. At 2×, ``iref_dco`` was 40.7 % low 2 µs after ``en`` at ss, -40 °C, 17 % low at ff, 105 °C and 22 % low at tt.
     - high
     - Not mended. The one-shot is gone, and the logic's fast charge holds the core's three filter switches closed through two of the three wait units, each with a charge canceller turned on after it opens. ``make core_startup`` on commit d8bfb8f read the frequency 0.75 % low at ss at the end of the wait and 0.66 % low 8 µs later, with ``vbp_f`` 10 mV high; the tt run ended with its ngspice killed (exit -9) and the ff run reached the bench's 60-minute limit, both while CI shared the machine.
     - ``make core_startup`` (``benches/core_startup/run.py``), the frequency and the filtered nodes at the end of the wait and 8 µs later at tt, ss and ff, outside CI. Listed under ``core_startup``.
   * - P2
     - The tt figures of the plan came from a trial with the output mirrors at L = 2 µm, which the carry kick ruled out. With the committed mirrors at 2×, ``gcmodel noise`` read 10.3, 11.5 and 11.1 ps over seeds 1 to 3 at tt, N = 19.
     - medium
     - Every figure of the split core comes from the committed bias and the drawn core.
     - Row ``random_jitter`` at tt, ss and ff (clean-clone CI run of 96307c1).
   * - P3
     - N = 13 was run only at ff. At the N = 13 band, with its own measured gains, 2× read 12.2 to 14.6 ps at tt and 13.6 to 20.1 ps at ss, and 3× read 12.1 to 17.8 ps at ss. At ss and N = 13 the ring's own noise alone read 7.0 to 9.9 ps.
     - high
     - The model bench measures the bias path at the bands nearest N = 13 and N = 19 at every corner, and each relock takes its own band's estimate.
     - The model bench's ``bias_pn_*`` figures and rows ``random_jitter`` and ``relock_time`` at tt, ss and ff (clean-clone CI run of 96307c1).
   * - P4
     - The plan's relock used 16 start phases, against the model bench's 64. With 64 phases, 2× left 3 phases unlocked at ff, N = 13, and 2 at ss, N = 13, and took 10.4 µs at tt, N = 19. 3× took 10.9 µs at ss, N = 13. With no bias noise the same runs took 7.6 to 9.2 µs.
     - high
     - The relock runs from 64 start phases at both N with the split core's noise.
     - Row ``relock_time`` at tt, ss and ff (clean-clone CI run of 96307c1).
   * - P5
     - At 2× and 3× the dump follower carries twice and three times the dumped current at ss, -40 °C, 1.71 V and code 0. The amplifier's offset reads 3.35 and 3.78 mV against the 3 mV of ``dump_offset`` (2.66 mV today). Its pull-down's margin falls from 168 to 99 and 72 mV.
     - medium
     - The split core's follower carries up to 450 µA at code 0, so it is 640 µm wide, and the amplifier's pair is lvt NMOS of 8/2 µm because ``vctrl`` sits at 0.70 V there (failure log, "Dump amplifier tail at code 0 after the split").
     - Rows ``dump_offset`` and ``dump_tail_headroom`` at tt, ss and ff (clean-clone CI run of 96307c1).
   * - P6
     - The L = 4 µm ``vctrl`` diode tracks the L = 0.5 µm footers differently over temperature: ``vctrl`` sits 28 to 44 mV higher at ff, 105 °C and 25 mV lower at ss, -40 °C. The proportional step grows 6.5 % at ss and 15 % at ff, and the DAC span 4 to 15 % (from operating points, not from the tuning bench).
     - medium
     - The split core's long devices (the fine diode and its header copy, L = 4 µm) drive only the fine share, 4 of a stage's 30 units, so their tracking error moves the fine code's hertz per LSB and not the band. The model bench measures the steps at every corner, and the transistor loop runs at every corner.
     - The model bench's ``prop_cell*_khz`` and the loop bench at tt, ss and ff (clean-clone CI run of 96307c1).
   * - P7
     - The operating points drew 0.88 to 0.93 mW more at 2× and 1.73 to 1.84 mW more at 3× at tt, against the plan's 0.7 and 1.4 mW. The DCO's 5.72 mW would become 6.6 and 7.5 mW, against the 7 mW that the architecture allots it. The PLL's total stays within the 14 mW of ``power``.
     - low
     - The split core draws more: the DAC at 7.5 times its unit current, the quiet reference and the fine header copy at the fine diode's current. The README gives the power by run.
     - Row ``power`` (clean-clone CI run of 96307c1).

Review of the bias path and the gains in noise
----------------------------------------------

The landings up to commit 9878d04 (the drawn and extracted DCO core, the chosen tracking gains, the settling run in ngspice, the filtered bias and the bias path's noise in the model) were reviewed by a clean-clone CI run of 9878d04, by reading the bias block, the DCO core's proportional cells and dump amplifier, the lock and slip rules, the loop bench and the bias-noise chain, by a transient of the bias alone at three corners, and by about 5,300 ``gcmodel`` runs on that CI run's parameter files with the bias path's noise scaled, over ``prop_w`` 1 to 12, every ``ki_track``, three seeds and N = 13 and 19. Figures in the fix column name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The tracking gains were chosen before the model carried the bias path's noise. At the chosen eighth of an LSB and Ki 1/256 LSB the bias path had to fall 20 dB before random jitter met 12 ps and relock 10 µs at every corner and both N, while a quarter of an LSB with Ki 1/64 LSB needed 10 dB for 12 ps and 12 dB for 8.4 ps.
     - high
     - The gain table is swept with the bias path's noise in, at tt, ss and ff, N = 13 and 19 and three seeds, and each point is given the least reduction of that noise at which it meets 8.4 ps of random jitter, relock within 10 µs from 64 start phases, no fall of ``locked`` in a million cycles and 17.5 ps of noiseless DJ. The design takes the point that needs the least. In the sweep of commit 2b2257b (the README's gain table) a quarter of an LSB needs 14 dB with Ki 1/64, 1/128 and 1/256 LSB, the eighth of an LSB needs 19 dB at best, and every weight of 3/8 and above misses the DJ aim at some corner whatever the reduction. Among the three, Ki 1/128 LSB lies nearest 2 MHz and is the reset value, CONTROL 0x00022213.
     - The README's gain table, from ``make gains`` as run on commit 2b2257b outside CI; the Icarus logic bench's reset check of CONTROL.
   * - H2
     - The bias path's noise was measured only at the band of the corner's own N and reused at the other N.
     - medium
     - The model bench measures the bias path at code 128 of the band nearest N = 13 and of the band nearest N = 19 at every corner and writes one parameter file a ratio. Each relock takes its own ratio's file, and the noise, hold and loss runs take the corner's N. The gain of the frequency on ``vctrl`` is not lowest at the high bands: in the model bench runs behind the gain table it read 1.22 and 1.55 GHz/V at tt (N = 13 and 19), 0.59 and 0.75 GHz/V at ss and 2.72 and 3.78 GHz/V at ff, so the N = 19 band is the louder one at every corner.
     - The model bench at every corner prints ``bias_pn_100k_n13_dbc`` to ``bias_pn_10m_n19_dbc`` with the fitted sources of both bands.
   * - H3
     - The loop falls off a cliff a few decibels short of the reduction that it needs, and the crossings are 3 to 8 dB louder than the CI corners.
     - high
     - The README records the bias path's noise budget at 100 kHz, 1 MHz and 10 MHz at each corner and band. The DCO core is split into a quiet share of its starving devices behind RC filters near 2.3 kHz and a fine share that carries the DAC and the proportional step (failure log, "Quiet and fine shares of the ring's starving devices"). The model bench reads the bias path inside the design target, 3 dB inside the budget, at every corner and band, and at ss, -40 °C and 1.71 V inside the ss budget.
     - ``make gains``; the model bench's ``bias_pn_*`` figures; rows ``random_jitter``, ``relock_time``, ``false_lock_losses`` and ``loss_found`` at tt, ss and ff (clean-clone CI run of 96307c1); the README's crossings run of the model bench.
   * - H4
     - With ``en`` tied to a supply that ramps in 10 µs, the one-shot fires before the bias can run, and the current is 82 to 99 % short at the end of the default wait.
     - high
     - The one-shots are gone from the bias and the DCO core. The logic's ``fast_charge`` drives a ``fast`` pin on both, high in reset and through every unit of ``BIAS_WAIT`` but the last, and the reset wait is three units (failure log, "Fast charge timed before the supply was up"). The bias bench starts the bias from supply ramps of 100 µs, 10 µs and 100 ns with ``en`` tied high and from a rising ``en``, each against a copy settled from its operating point. The logic bench's ``settling_bias`` scenario runs the searches on a DCO 0.3 % slow that recovers with a 13 µs time constant.
     - Rows ``bias_settle_wait`` and ``bias_settle_late`` at tt, ss and ff (clean-clone CI run of e4df7f6); ``make logic`` (the Icarus bench's ``fast_charge`` case and the ``settling_bias`` scenario at tt and ff, N = 13 and 19).
   * - H5
     - The fast-charge switch injects charge as it opens, leaving ``iref_dco`` +0.29 % off at ff hot at the end of the wait, about 3 LSB of fine code.
     - medium
     - Each filter switch of the bias and the core has a charge canceller on the filter side, turned on one inverter after the switch opens, sized in the bias bench (6 µm switch, 3.75 µm canceller in the bias). The switches open a unit (1.024 µs) before the wait ends. The model bench runs the bias bench's deck at its corner and the model's relock takes the residual that it reads after ``en`` rises, at the end of the wait and 8 µs later.
     - Rows ``bias_settle_wait`` and ``bias_settle_late`` at tt, ss and ff, and ``relock_time`` with the model bench's ``bias_residual_wait_pct`` and ``bias_residual_late_pct`` (clean-clone CI run of e4df7f6).
   * - H6
     - The dump amplifier's random offset, by hand arithmetic about 8 to 11 mV σ, is never checked against the ±3 mV of ``dump_offset``.
     - medium
     - None yet. ``signoff sim`` of ``dump_headroom`` with 12 fixed-seed mismatch samples at tt, on the extracted core of commit 0d4467f outside CI, read -8.2 to +4.1 mV (σ 3.4 mV), and the carry bench over the same samples a worst 0.67 against 0.5 in the 6 that finished. Seven resizes were tried (failure log, "Dump amplifier offset under mismatch"); none met both the offset and mirror poles above 30 MHz, and the largest did not fit the layout's bias rows. On the split core, with an lvt pair of 8/2 µm, the same mismatch run read -5.9 to +7.9 mV (σ 3.5 mV); the carry bench was not run with mismatch there.
     - Not built as a row. Listed under ``dump_mismatch``.
   * - H7
     - The co-simulation wrapper presets ``locked`` at the window's start, and a fixed 25 ps drift bound passed a loop drifting 1.5 ps a cycle.
     - low
     - The README says that the window starts with ``locked`` preset. The window's drift of ``fb`` against the reference pin must stay within the free model's own drift over the same held cycles plus the model's peak-to-peak swing there, which the loop bench prints as ``model_drift_ps`` and ``drift_bound_ps``.
     - The loop bench's window at tt, ss and ff (``lock_corners``). In the clean-clone CI run of 0d4467f the window drifted -1.78, 0.00 and 1.82 ps against bounds of 8.80, 8.76 and 15.57 ps.
   * - H8
     - A deck cache handed the model and tuning benches the loop bench's decks, so benches shared results.
     - medium
     - The cache is removed, and every bench runs its own decks. The tuning bench now simulates only the bias and the DCO core, since no other cell was in its decks.
     - The CI run's logs, which hold no line of a deck taken from another run. In ``.ci/run``'s per-bench table of the clean-clone run of 0d4467f the model bench took 29.6 CPU-minutes over three corners against 19.5 in the run of cfc5b28 (it now also measures the bias path at a second band) and the tuning bench 31.1 against 29.9.
   * - H9
     - Comments in the bias disagree with the kit and the runs (the filter and one-shot resistors, the charge time, the mirror currents, the DAC unit).
     - low
     - The bias's comments give the filter resistor by the kit's model (1.19 MΩ at 30 °C, a pole near 15 kHz), the output currents as the start-up bench read them at tt, ss and ff, and the fast charge as the logic now drives it. The one-shot and its resistor are gone. The DAC unit's comment in the core gives the split core's 1/2 µm unit.
     - Reading, against ``signoff sim`` of ``bias_startup`` at tt, ss and ff on commit d8bfb8f.
   * - H10
     - ``make check`` took 226.65 CPU-minutes in the CI run of 9878d04, about two hours on two cores.
     - high
     - None yet.
     - Listed under ``cpu_budget``.
   * - H11
     - At a quarter of an LSB and Ki 1/64 LSB the transistor window's ``fb`` swung 26 to 35 % more than the model's at ff, so a gain chosen at the model's 17.5 ps may read near 24 ps on transistors.
     - medium
     - The gain table keeps its 17.5 ps aim on the model's DJ, which the transistor window's larger swing at ff takes to 1.35 × 17.5 = 23.6 ps, inside the 25 ps limit, and the chosen point's DJ on transistors is read by the loop bench at every corner. What the model leaves out at ff is the model agreement's work and is not found yet.
     - Rows ``limit_cycle_dj`` and ``model_agreement`` at tt, ss and ff. In the clean-clone CI run of 0d4467f the window read 8.3, 5.6 and 14.5 ps of DJ at tt, ss and ff, against 10.0, 4.5 and 12.1 ps in the model's long run from the same starts.
   * - H12
     - The bias path's noise cannot reach the budget by gate area alone: above 1 MHz the reference chain's channel noise remains.
     - high
     - The footers' and headers' gate nodes are filtered for the quiet share of the ring, and the proportional step and the fine DAC reach the ring through a fine share of their own (H3). The fine share's diode and header copy are long devices, L = 4 µm, at the W/L of the footers' density, and the DAC's LSB is 7.5 times the current that a whole-stage mirror would need, which together take the fine path's channel noise down.
     - The model bench at ss, -40 °C and 1.71 V (README, Crossings) and at tt, ss and ff (clean-clone CI run of 96307c1).

Relock from stored codes
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The documents did not say that the relock from stored codes holds from gear 0 with codes read near the present temperature.
     - low
     - The datasheet and README state both conditions.
     - Reading only. No bench runs these cases.
