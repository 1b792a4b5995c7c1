gatherclock datasheet
=====================

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF, from one 1.8 V supply (1.71 to 1.89 V) at -40 to 105 °C. A three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC is locked by a TSPC bang-bang phase detector and a proportional-integral filter in synthesisable logic clocked by the reference. The ring's core is drawn by a script and checked, and the logic goes through the kit's OpenROAD flow.

This file is written by ``scripts/datasheet.py`` from a sign-off run; do not edit it by hand. Run: CI sign-off, `.ci/run` on a clean clone of commit 0d4467f on 2026-12-22 with an empty HOME (2212 s of wall time on 8 cores and 228.39 CPU-minutes in `make check`); later commits changed only the README, the datasheet, the pending list, the documents and the scripts that write the README's results table and the datasheet..

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Direction
     - What it carries
   * - ``ref``
     - in
     - 62.5 MHz reference, CMOS levels
   * - ``out``
     - out
     - 812.5 to 1187.5 MHz output, into up to 50 fF
   * - ``en``
     - in
     - enable, synchronised into ``clk_ref`` by two flops; low holds the logic in ``RESET`` and stops the ring
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, released on ``clk_ref``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[4:0]``, ``pwdata[31:0]``
     - in
     - APB bus, on ``clk_ref``, the reference as the phase detector passes it on
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB bus; ``pready`` is always high
   * - ``locked``, ``cal_fail``, ``range_limit``
     - out
     - status, also in STATUS
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V, 5 % either way

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 17 55 20

   * - Address
     - Name
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - [4:0] ``ndiv``, 13 to 19; [11:8] ``prop_w``, the tracking proportional weight in eighths of a fine LSB, 1 to 15; [13:12] ``ki_track``, the tracking Ki of 1/32 LSB shifted down by 0 to 3; [23:16] ``bias_wait``, 0 to 255 units of 64 reference cycles, 0 for a bias that has been running
     - 0x00022213
   * - 0x04
     - PRESET
     - [5:0] band; [15:8] fine code; [18:16] gear, 0 to 3 for the acquisition gears and 4 for the last tracking gear
     - band 32, code 128, gear 0
   * - 0x08
     - PRESET_INTEGRAL
     - [17:0] integral, 8 integer and 10 fraction bits of a fine LSB
     - 128.0
   * - 0x0C
     - COMMAND
     - [0] ``load``: write 1 to load the presets
     - reads 0
   * - 0x10
     - STATUS
     - [0] ``locked``; [1] ``cal_fail``; [2] ``range_limit``; [3] ``refused``, write 1 to clear; [6:4] state; [13:8] band; [23:16] fine code
     - read only but for ``refused``
   * - 0x14
     - INTEGRAL
     - [17:0] the integral
     - read only

A write with a field out of range is refused whole: the register keeps its value, ``pslverr`` is high in the access cycle and STATUS.``refused`` is set.

Operating modes
---------------

With ``en`` and ``rst_n`` high the logic waits ``bias_wait`` units of 64 cycles (2.05 µs at reset) for the bias to start and its filter to charge, searches the 64 bands and then the fine code with 256-cycle counts of the feedback, and acquires in four gears (Kp = 16 to 2 LSB). Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to ``prop_w`` and ``ki_track``. ``locked`` rises when the last gear's 64 decisions hold at least 4 sign changes and the feedback count is 63 to 65 in 64 cycles, and falls at two cycle slips of the feedback against the reference. A loss of lock returns to the last acquisition gear, and every entry to acquisition has a 512-cycle timeout that restarts the band search.

A write of the presets and COMMAND.``load`` with ``en`` high skips the searches and starts in the chosen gear: this is the relock from stored codes. A load written during the bias wait is held until the wait ends. A fine code held within 4 LSB of a rail for 256 cycles in lock steps the band toward it and searches the fine code again, or at an end band sets ``range_limit`` and keeps tracking. A target that no band reaches sets ``cal_fail`` and holds the codes.

Figures
-------

Each figure gives its corner (tt: 1.8 V, 27 °C, N = 19; ss: 1.71 V, 105 °C, N = 19; ff: 1.89 V, -40 °C, N = 13) and where it comes from: the C++ loop model, the transistor loop, the extracted layout (the DCO core as drawn) or the schematic. Random jitter and bandwidth are estimates from the ring's simulated sensitivities and device noise and from ``.noise`` of the bias path over its measured frequency gains; jitter read from a noiseless run is deterministic jitter only.

.. list-table::
   :header-rows: 1
   :widths: 18 38 10 10 10 14

   * - Figure
     - What it is
     - tt
     - ss
     - ff
     - Limit
   * - ``range_low``
     - lowest frequency, bottom band at fine code 0 (transistors); extracted layout
     - 465.92 MHz
     - 350.5 MHz
     - 603.12 MHz
     - ≤ 812.5 MHz
   * - ``range_high``
     - highest frequency, top band at fine code 255 (transistors); extracted layout
     - 2177.8 MHz
     - 1702.3 MHz
     - 2830.1 MHz
     - ≥ 1187.5 MHz
   * - ``band_overlap``
     - least overlap of adjacent bands, as a share of the fine-DAC range (transistors); extracted layout
     - 0.50295
     - 0.28303
     - 0.64155
     - ≥ 0.25
   * - ``relock_time``
     - relock from preset codes (model); model
     - 32 us
     - 32 us
     - 32 us
     - ≤ 10 us
   * - ``random_jitter``
     - integrated random jitter, 10 kHz to 30 MHz (model estimate); model
     - no figure
     - 104.19 ps (printed, not taken)
     - 460.54 ps (printed, not taken)
     - ≤ 12 ps
   * - ``model_agreement``
     - model against the transistor loop on the response to a phase step; model against the transistor loop, extracted DCO core
     - 21.741 % (printed, not taken)
     - no figure
     - no figure
     - ≤ 20 %
   * - ``cold_start``
     - cold start with band search to lock (model), measured; model
     - 68.288 us
     - 68.304 us
     - 67.472 us
     - printed (stretch)
   * - ``loop_bandwidth``
     - effective loop bandwidth in lock (model), measured; the design aims at about 2 MHz; model
     - no figure
     - 0.5518 MHz (printed, not taken)
     - 1.3785 MHz (printed, not taken)
     - printed (stretch)
   * - ``lock_typical``
     - reaches and holds lock from preset codes with a phase error (transistors, typical); extracted layout
     - 1
     - -
     - -
     - ≥ 1
   * - ``lock_corners``
     - reaches and holds lock from preset codes with a phase error (transistors); extracted layout
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``limit_cycle_dj``
     - limit-cycle deterministic jitter in lock, without trim (transistors, loop run); transistor loop, extracted DCO core
     - 8.336 ps
     - 5.613 ps
     - 14.512 ps
     - ≤ 25 ps
   * - ``ref_spur``
     - reference spur at f_out +- f_ref (transistors, loop run); transistor loop, extracted DCO core
     - -65.84 dBc
     - -72.84 dBc
     - -61.25 dBc
     - ≤ -35 dBc
   * - ``ref_spur_stretch``
     - reference spur, stretch goal (transistors, loop run); transistor loop, extracted DCO core
     - -65.84 dBc
     - -72.84 dBc
     - -61.25 dBc
     - ≤ -40 dBc (stretch)
   * - ``duty_loop``
     - output duty cycle in lock, without trim (transistors, loop run); transistor loop, extracted DCO core
     - 50.56 to 50.72 %
     - 50.03 to 50.14 %
     - 50.57 to 51.1 %
     - ≥ 45 %, ≤ 55 %
   * - ``duty_mismatch``
     - output duty cycle under mismatch, without trim (transistors, buffer bench); extracted layout
     - 49.461 to 51.708 %
     - 48.529 to 50.932 %
     - 49.795 to 52.064 %
     - ≥ 45 %, ≤ 55 %
   * - ``power``
     - power of every transistor block in lock (transistors, loop run); transistor loop, extracted DCO core
     - 6.94 mW
     - -
     - -
     - ≤ 14 mW
   * - ``logic_bench``
     - failed checks of the self-checking logic bench; RTL
     - 0
     - -
     - -
     - ≤ 0
   * - ``logic_cases``
     - scenarios run by the logic bench, including one where calibration cannot succeed; RTL
     - 52
     - -
     - -
     - ≥ 6
   * - ``reset_unknowns``
     - outputs unknown after reset, in Icarus; RTL
     - 0
     - -
     - -
     - ≤ 0
   * - ``reset_checked``
     - output bits checked by the reset test; RTL
     - 6608
     - -
     - -
     - ≥ 1
   * - ``route_violations``
     - violations after detailed routing in the kit's stock OpenROAD flow; routed logic
     - 0
     - -
     - -
     - ≤ 0
   * - ``setup_slack_slow``
     - worst setup slack at the slow corner with a 5% derate; routed logic
     - 0.2585 ns
     - -
     - -
     - ≥ 0 ns
   * - ``hold_slack_slow``
     - worst hold slack at the slow corner with a 5% derate; routed logic
     - 0.2893 ns
     - -
     - -
     - ≥ 0 ns
   * - ``setup_slack_fast``
     - worst setup slack at the fast corner with a 5% derate; routed logic
     - 2.3551 ns
     - -
     - -
     - ≥ 0 ns
   * - ``hold_slack_fast``
     - worst hold slack at the fast corner with a 5% derate; routed logic
     - 0.1075 ns
     - -
     - -
     - ≥ 0 ns
   * - ``band_drift``
     - steepest frequency drift at held codes from 100 ns to 2 us after a band switch, against the 0.71 MHz/us that tracking follows at ss (extracted DCO core); extracted layout
     - 0.0061579 MHz/us
     - 0.013947 MHz/us
     - 0.026437 MHz/us
     - ≤ 0.1 MHz/us
   * - ``band_drift_total``
     - frequency change at held codes from 100 ns to 2 us after a band switch, two thirds of a fine LSB at ss (extracted DCO core); extracted layout
     - 0.00112 MHz
     - 0.00131 MHz
     - 0.005183 MHz
     - ≥ -0.2 MHz, ≤ 0.2 MHz
   * - ``false_lock_losses``
     - falls of locked over a million noisy reference cycles after lock (model estimate); model
     - no figure
     - 0 (printed, not taken)
     - 0 (printed, not taken)
     - ≤ 0
   * - ``loss_found``
     - reference cycles from a 1 % frequency step in lock to the fall of locked, the slower sign; the loss-of-lock rule finds two cycle slips, stated as 256 cycles at 1 % (model); model
     - no figure
     - 200 cycles (printed, not taken)
     - 217 cycles (printed, not taken)
     - ≤ 256 cycles
   * - ``bias_starts``
     - the bias starts from a slow and a fast supply ramp (schematic); schematic
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``divider_counts``
     - the divider counts exactly N for N = 13 to 19 at 1.1 times the top frequency of the corner's extracted DCO core (schematic divider); extracted layout
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``bbpd_senses``
     - the phase detector reads an early feedback edge as early (schematic); schematic
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``bbpd_senses_late``
     - the phase detector reads a late feedback edge as late (schematic); schematic
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``carry_kick``
     - worst phase kick of a fine step across code 127 to 128, either way, as a share of the phase that one proportional decision of one LSB moves in a reference cycle (4.2 ps at ss), so that the next decision undoes it (extracted DCO core); extracted layout
     - 0.12457
     - 0.4685
     - 0.43508
     - ≤ 0.5
   * - ``step_converged``
     - DCO frequency change from 100 to 200 steps a cycle, about one fine LSB at tt (extracted DCO core); extracted layout
     - 0.017439 %
     - -
     - -
     - ≤ 0.05 %
   * - ``step_decks``
     - DCO frequency error of the decks' 50 steps a cycle against 200, six fine LSBs at tt and far inside a band's overlap (extracted DCO core); extracted layout
     - 0.098267 %
     - -
     - -
     - ≤ 0.25 %
   * - ``step_wander``
     - RMS wander of the divided period of a held-code DCO at 50 steps a cycle, simulator noise well under one proportional decision (6.7 ps at tt) (extracted DCO core); extracted layout
     - 0.14846 ps
     - -
     - -
     - ≤ 0.5 ps
   * - ``dump_tail_headroom``
     - drain-source voltage of the dump amplifier's tail less its saturation voltage (BSIM4 vdsat) at codes 0 and 255, with the proportional cells on and off, about four thermal voltages past the knee so that the tail stays saturated (extracted DCO core); extracted layout
     - 162.7 to 195.72 mV
     - 184.37 to 224.23 mV
     - 144.22 to 170.89 mV
     - ≥ 100 mV
   * - ``dump_offset``
     - dump node against vctrl at codes 0 and 255, with the proportional cells on and off, a tenth of the 31 mV that a diode gave, whose step reached vctrl at each major carry (extracted DCO core); extracted layout
     - -0.14746 to 1.0205 mV
     - -0.77933 to 0.57877 mV
     - 0.34636 to 1.3848 mV
     - ≥ -3 mV, ≤ 3 mV
   * - ``range_high_drawn``
     - highest frequency of the drawn DCO core, top band at fine code 255 (extracted layout); extracted layout
     - 2177.8 MHz
     - 1702.3 MHz
     - 2830.1 MHz
     - ≥ 1187.5 MHz

Plots
-----

.. image:: img/dco_tuning.png

DCO tuning curves at tt, ss and ff: every band from code 0 to 255, from the DCO bench on the extracted core.

.. image:: img/lock_transient.png

Lock transient from the presets: the phase of the feedback against the reference and the codes, reference cycle by reference cycle.

.. image:: img/phase_noise_by_source.png

Phase noise of the ring by source, an estimate from the delay-line relation.

.. image:: img/dco_core_layout.png

The drawn DCO core.
