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
     - Logic bench: 24 shifts into tracking over all six limit-cycle phases and both integral extremes, with no loss of lock in 256 cycles. The phases are reached by the start phase, not forced. The transistor loop prints the cycle at which ``locked`` rose.
   * - R2
     - Relock through ``BIAS_WAIT`` and fixed 64-cycle windows takes about 520 cycles (8.4 µs) at the worst start phase, and one retry exceeds 10 µs. The transistor run could end before ``locked``.
     - high
     - A preset write with ``en`` high skips ``BIAS_WAIT`` and the searches and starts in a chosen gear. Windows slide. ``bias_wait`` is a register, 32 by default. Tracking uses Ki = 1/32 LSB rather than 1/256, because the proportional cell holds only ±½ LSB and the integral error left by the last gear otherwise takes up to 380 cycles to clear. The transistor run starts from measured codes in gear Kp = 2 and prints its CPU time.
     - Logic bench relock case: 16 runs over target fractions and both signs of a 300 ps phase error, slowest 110 cycles. The loop bench prints ``lock_cycle`` and ``cpu_minutes``. Relock over 64 start phases in the C++ model is not built yet (``gatherclock:spec:relock_time``).
   * - R3
     - At N = 13 to 15 ``fb`` is high for a third of its period, so a level-sampling detector pulls the integral the wrong way once the DCO is more than 3·Kp LSB fast. After a band search the residual can be 60 to 120 LSB.
     - high
     - ``FINE_SEARCH`` after ``BAND_SEARCH`` leaves the start within 12 LSB. The model samples the level of ``fb`` at its measured duty.
     - Not built yet: the searches and the model (``fine_search``, ``gatherclock:spec:logic_cases``).
   * - R4
     - A beta-multiplier current goes as 1/(µR²), so the ring's frequency rises with temperature and the slow corner can be the fast one. 32 bands cover at most a 1.85× spread.
     - high
     - 64 bands of at most 5 % each. A bias whose temperature behaviour keeps the DCO's spread within 1.9×.
     - ``dco_tune`` at tt, ss and ff in sign-off. The bias bench shows a current spread of 1.94× between ss at -40 °C and ff at 105 °C, so the compensated bias is still open (``bias_spread``).
   * - R5
     - A 5 % margin on the top target is lost to an extraction slowdown of 0.45 to 0.8.
     - high
     - Schematic targets with estimated wire loads: top ≥ 1485 MHz and bottom ≤ 690 MHz at every corner. The first extraction calibrates the estimates.
     - ``dco_tune`` with wire loads at every corner. The extracted core is not drawn yet (``dco_core_layout``).
   * - R6
     - During band search the DCO visits bands far above the target, and a divider sized for 1187.5 MHz miscounts there.
     - medium
     - The divider works to 1.1× the DCO's highest frequency at the same corner.
     - Row ``divider_counts``: the divider bench measures the top band at the corner and counts every N from 13 to 19 at 1.1× that frequency.
   * - R7
     - Band search at ``fine`` = 128 cannot reach the outer 4 % of an end band, so it reports ``cal_fail`` although a code would lock.
     - high
     - ``FINE_SEARCH`` decides reachability, and ``cal_fail`` is set only when the target lies outside the chosen band's fine range. At an end band a rail sets ``range_limit`` and tracking continues.
     - Not built yet (``fine_search``).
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
     - A separate proportional cell in ``dco_core`` sets the tracking step independently of the fine span.
     - The model's bandwidth figure is not built yet (``gatherclock:spec:loop_bandwidth`` is a stretch row).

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
     - Not built yet: the rail rule comes with the band search, with a slow-drift case at each rail in the logic bench (``case_rail_direction``).
   * - S2
     - With presets from another temperature the DCO runs 10 % fast. ``fb`` at 1.1× the reference gives alternating runs of about five decisions, so every gear is quiet and ``locked`` rises on a wrong frequency.
     - high
     - Before ``locked`` rises, 64 ± 1 ``fb`` edges must fall in 64 reference cycles, and the count is repeated in ``TRACK``. A mismatch starts ``BAND_SEARCH``.
     - Not built yet: the ``fb`` counter comes with the band search (``case_lock_count``). The transistor loop already requires exactly N output edges in every reference cycle before it prints ``locked`` = 1.
   * - S3
     - With band steps of 5 % and codes 128 to 255 adding 4 %, binary band search can settle one band low, where code 255 falls short of the target, and ``FINE_SEARCH`` sets ``cal_fail``.
     - high
     - Keep the band whose count at code 128 lies nearest the target, and try the adjacent band before ``cal_fail``.
     - The loop bench's own preset search keeps the band nearest the target at code 128. The logic's search is not built yet (``case_band_nearest``).
   * - S4
     - A supply step that needs 48 LSB more than the rail allows gives 16 late decisions, ``locked`` falls, and no state leads on to ``BAND_SEARCH``. The loop stays unlocked until reset.
     - high
     - Sixteen equal decisions enter ``ACQUIRE`` with a timeout that leads to ``BAND_SEARCH``. The same timeout applies in ``TRACK`` before lock and after a preset write.
     - Partly built: loss of lock now returns to gear Kp = 2, and the logic bench shows the relock after a 4 LSB step. The timeout waits for the band search (``case_lol_timeout``).
   * - S5
     - An on/off proportional cell of w LSB moves the DCO by only ±w/2 about its mean, which halves the planned 2.5 ps step and the 2 MHz bandwidth.
     - medium
     - The weights are doubled, to w = prop_w/8 LSB from four cells of ⅛, ¼, ½ and 1 LSB, with 1 LSB by default, so a decision moves the DCO by ±½ LSB.
     - ``dco_core`` and the logic's ``prop_w`` reset value of 4'b1000. The DCO bench prints the proportional step at the middle band, and the model bench prints each cell's step at the loop's band.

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
     - Measured at the corner and used in the model: the model and loop benches turn the proportional cell on in a settled run of the DCO at the corner, fit the step and its lag, and print the lag with the share of a proportional step that lands in its own reference cycle. The circuit is not changed yet (``proportional_lag``).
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
     - ``signoff/dco_core.toml``, with no layout yet.
     - ``signoff run signoff/dco_core.toml`` in CI, its row pending (``dco_core:spec:range_high_drawn``).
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
     - The ``logic`` bench runs the Verilated logic in the C++ loop model with the parameter file's gains, lag, carry kick, noise and drift, and checks each rule at its boundary: lock counts of 63 and 65 lock while 62 and 66 start ``BAND_SEARCH``, a run of 15 keeps lock and 16 drops it, runs of 6 lock and a run of 7 holds lock off, the 512-cycle timeout, 256 cycles at a rail, and loss of lock only while ``locked`` is high.
     - The ``logic`` bench (rows ``logic_bench`` and ``logic_cases``). A hand run of 32 single changes to the RTL failed the bench in 31. The other, a lock dwell of 48 cycles for 32, cannot be observed, because every entry to ``TRACK`` starts a new 64-cycle count.
