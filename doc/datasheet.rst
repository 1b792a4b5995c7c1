gatherclock datasheet
=====================

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF, from one 1.8 V supply (1.71 to 1.89 V) at -40 to 105 °C. A three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC is locked by a TSPC bang-bang phase detector and a proportional-integral filter in synthesisable logic clocked by the reference. The ring's core is drawn by a script and checked, and the logic goes through the kit's OpenROAD flow.

This file is written by ``scripts/datasheet.py`` from a sign-off run; do not edit it by hand. Run: clean-clone CI run of e4df7f6.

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
     - 0x00032213
   * - 0x04
     - PRESET
     - [5:0] band; [15:8] fine code; [18:16] gear, 0 for the relock from stored codes, 1 to 3 for the later acquisition gears and 4 for the last tracking gear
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

With ``en`` and ``rst_n`` high the logic waits ``bias_wait`` units of 64 cycles (3.07 µs at reset) for the bias to start and its filters to charge. Its output ``fast_charge`` closes the switches across the filter resistors of the bias and the DCO core in reset and through every unit of the wait but the last, so that the filters charge directly once the supply is up and settle through the last unit. It then searches the 64 bands and then the fine code with 256-cycle counts of the feedback, and acquires in four gears (Kp = 16 to 2 LSB). Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to ``prop_w`` and ``ki_track``. ``locked`` rises when the last gear's 64 decisions hold at least 4 sign changes and the feedback count is 63 to 65 in 64 cycles, and falls at two cycle slips of the feedback against the reference. A loss of lock returns to the last acquisition gear, and every entry to acquisition has a 512-cycle timeout that restarts the band search.

A write of the presets and COMMAND.``load`` with ``en`` high skips the searches and starts in the chosen gear: this is the relock from stored codes. A load written during the bias wait is held until the wait ends. For this relock, load gear 0 (the reset value), as the ``relock_time`` figure does. After ``en`` has been low, a preset into gear 3 can take longer than 10 µs, and one into gear 4 does not pull in the phase and is sent back to the band search by the 512-cycle timeout. Stored codes serve a relock near the temperature at which they were read. After a large change of temperature the stored band can lie out of the fine code's reach, and the relock then goes through the band search. A fine code held within 4 LSB of a rail for 256 cycles in lock steps the band toward it and searches the fine code again, or at an end band sets ``range_limit`` and keeps tracking. A target that no band reaches sets ``cal_fail`` and holds the codes.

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
     - 461.97 MHz
     - 347.87 MHz
     - 594.96 MHz
     - ≤ 812.5 MHz
   * - ``range_high``
     - highest frequency, top band at fine code 255 (transistors); extracted layout
     - 2134.3 MHz
     - 1682.9 MHz
     - 2726.2 MHz
     - ≥ 1187.5 MHz
   * - ``band_overlap``
     - least overlap of adjacent bands, as a share of the fine-DAC range (transistors); extracted layout
     - 0.48355
     - 0.24936
     - 0.61379
     - ≥ 0.25
   * - ``relock_time``
     - relock from preset codes (model); model
     - 8.352 us
     - 8.48 us
     - 9.216 us
     - ≤ 10 us
   * - ``random_jitter``
     - integrated random jitter, 10 kHz to 30 MHz (model estimate); model
     - 1.6861 ps
     - 2.363 ps
     - 0.9235 ps
     - ≤ 12 ps
   * - ``model_agreement``
     - model against the transistor loop on the response to a phase step; model against the transistor loop, extracted DCO core
     - no figure
     - 126.02 % (printed, not taken)
     - 46.944 % (printed, not taken)
     - ≤ 20 %
   * - ``cold_start``
     - cold start with band search to lock (model), measured; model
     - 68.976 us
     - 69.504 us
     - 68.992 us
     - printed (stretch)
   * - ``loop_bandwidth``
     - effective loop bandwidth in lock (model), measured; the design aims at about 2 MHz; model
     - 4.819 MHz
     - 2.4199 MHz
     - 4.008 MHz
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
     - 7.542 ps
     - 3.631 ps
     - 10.574 ps
     - ≤ 25 ps
   * - ``ref_spur``
     - reference spur at f_out +- f_ref (transistors, loop run); transistor loop, extracted DCO core
     - -65.98 dBc
     - -81.11 dBc
     - -63.31 dBc
     - ≤ -35 dBc
   * - ``ref_spur_stretch``
     - reference spur, stretch goal (transistors, loop run); transistor loop, extracted DCO core
     - -65.98 dBc
     - -81.11 dBc
     - -63.31 dBc
     - ≤ -40 dBc (stretch)
   * - ``duty_loop``
     - output duty cycle in lock, without trim (transistors, loop run); transistor loop, extracted DCO core
     - 50.78 to 50.87 %
     - 50.16 to 50.25 %
     - 51.16 to 51.29 %
     - ≥ 45 %, ≤ 55 %
   * - ``duty_mismatch``
     - output duty cycle under mismatch, without trim (transistors, buffer bench); extracted layout
     - 49.814 to 51.364 %
     - 48.809 to 50.498 %
     - 50.305 to 51.761 %
     - ≥ 45 %, ≤ 55 %
   * - ``power``
     - power of every transistor block in lock (transistors, loop run); transistor loop, extracted DCO core
     - 8.154 mW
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
     - 54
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
     - 6720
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
     - 0.1626 ns
     - -
     - -
     - ≥ 0 ns
   * - ``hold_slack_slow``
     - worst hold slack at the slow corner with a 5% derate; routed logic
     - 0.2846 ns
     - -
     - -
     - ≥ 0 ns
   * - ``setup_slack_fast``
     - worst setup slack at the fast corner with a 5% derate; routed logic
     - 2.3199 ns
     - -
     - -
     - ≥ 0 ns
   * - ``hold_slack_fast``
     - worst hold slack at the fast corner with a 5% derate; routed logic
     - 0.1125 ns
     - -
     - -
     - ≥ 0 ns
   * - ``band_drift``
     - steepest frequency drift at held codes from 100 ns to 2 us after a band switch, against the 0.71 MHz/us that tracking follows at ss (extracted DCO core); extracted layout
     - 0.29547 MHz/us
     - 0.010211 MHz/us
     - 0.99765 MHz/us
     - ≤ 0.1 MHz/us
   * - ``band_drift_total``
     - frequency change at held codes from 100 ns to 2 us after a band switch, two thirds of a fine LSB at ss (extracted DCO core); extracted layout
     - 0.07407 MHz
     - -0.01726 MHz
     - 1.5664 MHz
     - ≥ -0.2 MHz, ≤ 0.2 MHz
   * - ``false_lock_losses``
     - falls of locked over a million noisy reference cycles after lock (model estimate); model
     - 0
     - 0
     - 0
     - ≤ 0
   * - ``loss_found``
     - reference cycles from a 1 % frequency step in lock to the fall of locked, the slower sign; the loss-of-lock rule finds two cycle slips, stated as 256 cycles at 1 % (model); model
     - 203 cycles
     - 201 cycles
     - 208 cycles
     - ≤ 256 cycles
   * - ``bias_starts``
     - the bias starts from a slow and a fast supply ramp (schematic); schematic
     - 1
     - 1
     - 1
     - ≥ 1
   * - ``bias_settle_wait``
     - worst error of either output current at the end of the logic's start-up wait, after supply ramps of 100 us, 10 us and 100 ns with en tied high and after en rises, against a copy settled from its operating point (schematic); schematic
     - 0.016245 %
     - 0.040115 %
     - 0.0036484 %
     - ≤ 0.05 %
   * - ``bias_settle_late``
     - the same error 8 us after the end of the wait (schematic); schematic
     - 0.0087316 %
     - 0.022709 %
     - 0.0031006 %
     - ≤ 0.05 %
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
     - 0.12215
     - 0.49318
     - 0.37555
     - ≤ 0.5
   * - ``step_converged``
     - DCO frequency change from 100 to 200 steps a cycle, about one fine LSB at tt (extracted DCO core); extracted layout
     - 0.019311 %
     - -
     - -
     - ≤ 0.05 %
   * - ``step_decks``
     - DCO frequency error of the decks' 50 steps a cycle against 200, six fine LSBs at tt and far inside a band's overlap (extracted DCO core); extracted layout
     - 0.01116 %
     - -
     - -
     - ≤ 0.25 %
   * - ``step_wander``
     - RMS wander of the divided period of a held-code DCO at 50 steps a cycle, simulator noise well under one proportional decision (6.7 ps at tt) (extracted DCO core); extracted layout
     - 0.39233 ps
     - -
     - -
     - ≤ 0.5 ps
   * - ``dump_tail_headroom``
     - drain-source voltage of the dump amplifier's tail less its saturation voltage (BSIM4 vdsat) at codes 0 and 255, with the proportional cells on and off, about four thermal voltages past the knee so that the tail stays saturated (extracted DCO core); extracted layout
     - 142.54 to 380.45 mV
     - 138.08 to 424.02 mV
     - 146.46 to 339.28 mV
     - ≥ 100 mV
   * - ``dump_offset``
     - dump node against vctrl at codes 0 and 255, with the proportional cells on and off, a tenth of the 31 mV that a diode gave, whose step reached vctrl at each major carry (extracted DCO core); extracted layout
     - -0.53328 to 2.4346 mV
     - -1.2321 to 2.2177 mV
     - 0.022858 to 2.63 mV
     - ≥ -3 mV, ≤ 3 mV
   * - ``range_high_drawn``
     - highest frequency of the drawn DCO core, top band at fine code 255 (extracted layout); extracted layout
     - 2134.3 MHz
     - 1682.9 MHz
     - 2726.2 MHz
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
