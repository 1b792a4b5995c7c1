Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in the order they were met.

The entries from "Preset that the loop deck never loaded" to the end, and those from "Dump amplifier tail in triode" to the end of the DCO core's and the output buffer's groups, give figures from ``signoff sim`` runs of the schematic, made while each fix was developed and not in CI. The DAC mismatch figures come from one ``make dac_mismatch`` run of 12 samples, and the ff-hot overlap from the one ``make crossings`` run that the README names. The loop logic entries from "Run-length lock rules in a loop of small steps" to "Change window one pair long" give figures from ``gcmodel`` runs, outside CI, on the parameter files that ``signoff sim`` runs of the model bench wrote at tt, ss and ff for the schematic of commit c609455.

DCO core
--------

Top band too slow
   The top band reached only 1.56 to 1.77 GHz at tt. The inverter NMOS at L = 0.3 µm limited the falling edge. The NMOS went to L = 0.15 µm and the PMOS to lvt, which gives 2.57 GHz.

Fine span of 1.3 %
   The DAC was 10 % of the reference current, and the lightly starved ring moves its frequency by only 0.13 to 0.3 of a current change. The main mirror was doubled and the DAC's full scale raised to about 29 % of the summed reference.

Missing step at code 128
   Cells were dumped to vss through weak standard PMOS switches, so a cell saw different drain voltages on and off, and bit 7 came out about 1 LSB short. The switches are now lvt devices sized to the cell current, and dumped current runs into a diode held near the ``vctrl`` level.

Band overlap of 0.22 at ss
   The top-band fine span was too small. The DAC was raised by 10 % and the ring scaled by 1.35.

Bottom band at 693.7 MHz at ff
   This was above the 690 MHz target. The unit band capacitor was raised 8 % to 11.5 fF, giving 651.8 MHz.

Tap duty near 45 % under mismatch at ss
   The tap inverter's Wp/Wn of 3 put ``ck0`` at 52 to 54.5 %, which left the buffer output near 45.4 % in the worst mismatch sample. Wp/Wn is now 2, and the ss samples read 48.5 to 50.4 %.

Band-bank mismatch drawn once per bank
   The MIM banks were multiplied with ``m`` alone, so the PDK drew one unit's mismatch for the whole bank. Each bank now also sets ``mult``.

Behavioural DCO stalled at the operating point
   Under the ``hsa`` compatibility mode, ``u(time)`` left the phase integrator at 4e20 at the operating point and the run stopped with "timestep too small". Ternary expressions replace it.

Band capacitors that drift at ss
   With the loop's codes held, the ring at ss ran 3.5 MHz (0.3 %) faster after 750 ns than at the start. The plates of the band capacitors that are switched out float, swing below ground with the node, and are pumped up through their switch's drain junction, climbing from 0.28 V to 0.40 V over a microsecond. The drift outran the integral path in the loop run at ss. A resistor to mid-rail still drifts. Each bank now has a changeover switch, a minimum NMOS from the node to the plate that is on exactly when the ground switch is off, so an open bank is shorted to its own node and holds no charge.

DAC cells drawn with one mismatch
   The DAC cells and the other arrayed transistors of the core used ``m`` without ``mult``, the slip already fixed for the MIM banks, so a mismatch run drew one threshold for a whole array and overstated bit 7's mismatch 16 times. Every arrayed device now also sets ``mult``.

Dump amplifier tail in triode
   The dump follower's amplifier had a PMOS pair on vctrl, which sits at 0.89 to 0.99 V at every corner and crossing, so the pair's sources sat about 0.75 V higher still. At tt the tail had 15 mV of drain-source voltage over its saturation voltage at code 0 and was in triode at code 255, and at ss at -40 °C it had 26 mV against a saturation voltage of 91 mV. With the gain gone, the dump node sat 10.3 mV above vctrl at code 0 at tt and 13.6 mV at ss cold, where the follower's gate fell to 0.12 V. The pair is now NMOS on a tail biased from 16 DAC units, and its PMOS diode loads are copied to the output, the dump side through an NMOS mirror, so the output reaches the follower's gate at every code. The follower went from 20 to 120 µm so that its gate stays above 0.24 V. The ``dump_headroom`` bench reads the tail 134 to 250 mV over saturation at the corners and crossings, and the dump node within 1.4 mV of vctrl at the corners and 2.6 mV at the crossings.

Dump loop that rang
   The first sizing of the new amplifier had L = 4 mirrors for gain. The two mirror poles in the dump path then fell to about 25 MHz, and with 0.2 pF on the follower's gate the loop rang at 14 MHz. After the carry from code 127 to 128 at tt the dump node swung from -34 to +25 mV about vctrl, and each swing was still about half the one before. At L = 2 the loop settled cleanly but the offset reached 4.2 mV at ss cold. L = 3 with 0.5 pF on the gate keeps the carries within 3.6 mV at every corner and crossing and settles a step from code 255 to 0 in about 80 ns at tt.

Well of the dump follower joined to vdd
   In the first drawing of the core the follower's own well, on ``dump``, lay 1.1 µm from the bias well on ``vdd`` across a p-tap strip. The layout script merges each well over gaps under the 1.27 µm well spacing, so the two wells became one and covered the tap, which Magic's rules reported as a p-tap 0 µm from an n-well. A 0.6 µm space now keeps the two wells 2 µm apart.

Ring supplies joined only through the wells
   The ring's tap rails and supply tracks met those of the bias and the fine DAC only through the n-well and the substrate, so the sign-off's LVS found a header at (41.6, 149.9) and a footer at (60.6, 175.0) whose sources reached ``vdd`` and ``vss`` only through their wells. The supply links at the core's right edge now also land on the ring's four tap rails.

Drawn ring slower than the schematic
   In ``signoff sim`` runs of ``core_tune`` on the extracted core, the top band at code 255 read 2192 MHz at tt, 1712 MHz at ss and 2854 MHz at ff. The same deck on the schematic, whose wire-load capacitors were taken out when the layout replaced them, read 2801, 2128 and 3818 MHz, so the drawn ring runs at 0.78, 0.80 and 0.75 of it, below the 0.81 to 0.93 that the design review estimated against the schematic with its wire loads (2526, 1934 and 3395 MHz, against which the ratios are 0.87, 0.89 and 0.84). The bottom band at code 0 read 473, 355 and 613 MHz, 0.93, 0.94 and 0.91 of the schematic. Each ring node carries 69 fF of extracted wiring where the wire loads gave 15 to 25 fF. About 40 fF of it couples the met4 strips over the bank to the met3 plates under them, and the plates add 34 fF a stage of their own to the substrate. In the top band the changeover switches tie every plate to its node, so the node carries the plates' own capacitance through those switches. In the bottom band the plates sit at ground, where the coupling only adds to the 725 fF of band capacitors. The header's and footer's drains (``top`` and ``bot``) carry another 23 and 19 fF. The top band still clears 1187.5 MHz at ss by 44 %, so the drawing was kept.

Major carry kicked by the fine inputs' tracks
   In the first drawing each fine bit's pin lay at the core's left edge, and its met1 track ran to the bit's steering slice, 21 to 26 fF of wiring on each input. ``carry_kick`` on the extracted core then read 18.8 ps for the step from code 127 to 128 at tt, 2.8 decisions against the limit of 0.5, while the step down read 0.4 ps. With the capacitance of those eight tracks taken out of the extraction the kick fell to 2.1 ps, and with every track drawn the full length of the row, so that all bits carried the same 21 to 26 fF, it rose to 21.3 ps, so the load on each input rather than its spread between the bits set the kick. Each fine bit's pin now sits on its own short track at its slice. ``carry_kick`` reads 0.07 decisions at tt, 0.44 at ss and 0.32 at ff, against 0.15 and 0.31 on the schematic at tt and ss.

Nitride cut short of the gate contacts
   Over each transistor's gate contact the layout script drew the nitride poly cut (``npc``) from the lower edge of the gate bar, 0.05 µm from the contact, where the kit's rule licon.15 asks for 0.1 µm. The sign-off's DRC passed the core, but the kit's KLayout deck with its front-end rules turned on, in a run outside CI, reported 306 such contacts. The cut now reaches 0.05 µm below the bar and stays 0.18 µm from the gate. The same deck then reported no licon.15 error, the sign-off's DRC and LVS passed, and Magic's extraction was byte for byte the one before the fix, so no bench figure changes.

Divider
-------

Counter clocked from the wrong flop
   Clocking the counter from the first prescaler flop let the modulus control change while the prescaler still sampled it in state 101, so it divided by 4 where 5 was due. A logic model showed this before any simulation. The counter is clocked from the second flop's rising edge.

Slow internal clock edge
   The clock driver rose in 120 ps at tt. Its PMOS went from 3 to 5 µm, giving 99 ps.

Feedback route counted twice
   The ``fb`` route was loaded both inside the divider and in ``pll_top``. It now sits in ``pll_top`` and in the bench only, which moved the behavioural fit by 14 ps.

Output buffer
-------------

Duty spread under mismatch
   The first sizing gave a duty sigma of 0.70 % over 30 samples. Doubling the first two stages and using 5 µm in the last brought it to 0.47 %.

Duty shift across corners
   With the largest fanout in the first stage, the buffer's duty shift swung by 5.7 % between ss and ff. The middle stage now carries the largest fanout, whose skew enters with the opposite sign, and the shift stays under 0.9 % at every corner.

Spare buffer on the third tap
   ``ck2`` drove a whole second buffer into 50 fF so that the taps would see equal loads, but a tap sees only the buffer's first stage, and ``ck2`` also lacked the 8 fF route that ``ck0`` carries. Its edges were 30 ps faster than those of ``ck0`` at tt (93 ps against 125 ps of rise), and the spare burned power for nothing. ``ck2`` now drives a copy of the first stage into the gates of a copy of the second, with ``ck0``'s route, and its edges fall within 2 ps of those of ``ck0``. The buffer bench's supply reads 0.34 mW less at tt.

Bias
----

Current spread over the crossings
   The beta multiplier's current spreads 1.94× between ss at -40 °C and ff at 105 °C, so the DCO's spread at fixed codes is not yet held within 1.9×. Mixing in a current from the gate voltage over a second poly resistor cut the spread to 1.29× in a probe with an ideal buffer. This is still open. On the extracted core, ``make crossings`` at 362f00f read the DCO's spread between those two crossings at the tuning bench's fixed codes as 1.23× (band 63, code 255) to 2.10× (band 0, code 0); the range still covers 812.5 to 1187.5 MHz at both, from 293.6 to 1773 MHz at ss cold and from 617.8 to 2180 MHz at ff hot.

Band overlap at the hot corners
   The fine DAC spans least where the ring runs hot: 5.6 % of the band at ss (105 °C) in the clean-clone CI run of 8b8f434 and 4.6 % at ff, 1.71 V and 105 °C in ``make crossings`` at 362f00f, against 8 to 17 % at the other corners. Adjacent bands therefore overlapped by only 0.261 of the fine range at ss and by 0.240 at ff hot, below the 0.25 that ``band_overlap`` asks. One attempt raised the bias's DAC reference to 1.2 diode units, 24 µA in place of 20 µA, which scales the DAC's cells, the proportional cells and the dump amplifier's bias alike. ``signoff sim`` runs of the tuning bench then read 0.374 at ss, 0.355 at ff hot and 0.644 at ss cold, and the LSB grew by 19 and 22 % at ss and ff hot. The dump amplifier's tail headroom fell by 11 to 16 mV at tt, ss and ff, to 134 mV at least, and at ss cold it read 123.7 mV with an offset of 2.79 mV (rows: at least 100 mV, within 3 mV); the bias read 0.395 mW at ff hot against 0.384 mW and started at both crossings. The loop's gains are set in LSB, so its steps grew by about a fifth in hertz. In the clean-clone CI run of c6ae341 the loop locked at tt and ff (DJ 7.2 and 15.4 ps, spur -67.5 and -57.8 dBc), but at ss the transistor window gave one decision through all 16 held cycles, a run of 16 against the 15 that the bench's lock rule allows, so ``locked`` read 0 there, although the logic's own ``locked`` held through the window and the settling run locked at cycle 227 and held. The window starts at the state that the model picks, and in the ss window of 8b8f434 the model ran about 17 ppm from the transistors (see "Model agreement at the chosen gains"); a start that far from the transistors' own lock point is the likely cause, which no run has shown yet. The reference is back at 20 µA, and the overlap at ff hot stays below 0.25 at that crossing and is listed under ``crossings``. A larger DAC needs the window's start taken from a model that agrees with the transistors in place, or a start that the transistor loop itself settles.

Bias noise left out of the jitter estimate
   The random-jitter estimate takes the ring stage's own devices and the reference, but not the noise common to all three stages, which reaches the footers through ``vctrl`` and the headers through ``vbp``. A ``.noise`` run of the extracted core with the bias block at tt (band 45, fine 128, 3cc5e0c, run by hand outside ``signoff``), with its output weighted by the frequency gains that 2 µA test currents gave in a transient (1.48 GHz/V on ``vctrl`` and -1.13 GHz/V on ``vbp``), put this path's one-sided frequency noise at 8.4·10⁵ Hz²/Hz at 100 kHz (L = -43.8 dBc/Hz) and 1.7·10⁵ Hz²/Hz at 1 MHz (-70.6 dBc/Hz). The beta multiplier's own devices give 95 % of it, its NMOS diode 56 % alone. That is far above the ring's own flicker, so the model's ``rj_ps`` is not yet a bound. In a trial netlist, an RC of about 30 kΩ and 11 pF between the bias core's gate and its output mirrors cut the noise by 12 dB at 4 MHz, leaving the output mirror and the core's own ``vctrl`` diode and ``vbp`` generator on top. The model bench now runs this estimate at each corner (``benches/ring_noise/biasnoise.py``) and fits the spectrum from 1 kHz to 100 MHz as a white part and six first-order sources a decade apart, which the loop model adds to the ring's own noise (``bias_fm_white_hz2`` and ``bias_fm_decade_hz2``). A first fit of a white and a 1/f part missed the filtered spectrum by 6 to 12 dB; the decade fit is within 1.2 to 2.6 dB on the same spectra.

Bias-path noise that holds the loop out of lock
   With the bias path's noise in, the model's noisy runs lost lock. Single-seed ``gcmodel noise`` runs on the tt parameters with the unfiltered figures scaled down showed what the loop can carry: it did not lock at 10 dB below them, read 21 ps of random jitter at 20 dB below and 4.0 ps at 30 dB below. The white part alone, at 20 dB below, gave 6.2 ps. So the common-mode noise must fall by about 25 dB in its 1/f part and 20 dB in its white part.

   The bias now copies the beta multiplier's current into a degenerated diode (0.3 V across a 15 kΩ unit) and feeds the output mirrors, each unit with the same source resistor, through a low-pass RC near 12 kHz. Degeneration keeps the filter resistor's own noise small, because the mirrors turn gate noise into current about four times less than at gm/ID 10. The first version (385 kΩ and 30 pF) settled with a 12 µs time constant, so the start-up wait was made to count units of 64 reference cycles, 131 µs at reset. A review of that version found that a preset load right after ``en`` skipped the wait while the current was still near zero, so a relock from stored codes would have started on no bias, and that an ``en`` glitch shorter than a reference cycle, which the logic's synchroniser can miss, left the current about 20 % low for tens of microseconds. The filter is now 1.5 MΩ and 9 pF, and a one-shot from ``en`` closes an lvt switch across the resistor for 1.2 to 2.2 µs, so that the 20 µA copy charges the capacitor directly. The current is then within 0.03 to 0.31 % of its final value 2 µs after ``en`` at tt, ss and ff, cold and hot, and the rest settles through the resistor. A first switch of standard PMOS, and one with its well on vdd, left the capacitor 0.5 V short at ss cold because of their threshold. A low pulse on ``en`` now resets the one-shot faster than it empties the filter, so an 8 ns glitch, which takes 28 to 35 % off the current, leaves it within 1 % after 0.6 to 0.75 µs. With the output mirrors at L = 2 µm the carry kick at ss rose from 0.441 to 0.509 of a decision in the clean-clone CI run of 290ea44, over the 0.5 of ``carry_kick``, because their drains add capacitance to ``iref_dco`` and ``iref_dac``. At L = 1 µm a ``signoff sim`` run of the carry bench at ss read 0.469. The logic holds a preset load that arrives during the wait until the wait ends, and a ``bias_wait`` of 0, which the transistor loop decks set because their bias starts at its operating point, ends the wait at once. These start-up figures come from transients of the bias with the bias bench's loads, run by hand at each corner. In ``signoff sim`` runs of the model bench outside CI, with the first version of the filter, the bias path read L = -53.5, -57.9 and -52.7 dBc/Hz at 100 kHz at tt, ss and ff, about 10 dB below the unfiltered -43.8 dBc/Hz at tt, and -83.2 dBc/Hz at 1 MHz at tt against -70.6. The loop still did not lock in the noisy runs.

   The core's own reference devices are now on top: the ``vctrl`` diode (XDIODE, 5 µm² of gate) and the ``vbp`` generator (XPBN, 2.5 µm²) give 53 to 60 % of the noise integrated over 1 kHz to 100 MHz. In a ``.noise`` trial at tt, run by hand on the extracted netlist with both devices at 16 and at 64 times their gate area (W and L each four and eight times), the noise at 100 kHz fell from 6.5·10⁴ to 1.3·10⁴ and 9.2·10³ Hz²/Hz. The filtered bias then leads below 30 kHz. That resize changes the drawn core and is not made yet.

   A second set of ``.noise`` trials at tt, run by hand on the extracted netlist with the schematic bias, looked for a design point that the loop can carry. Its figures are at 100 kHz, 1 MHz and 10 MHz, in Hz²/Hz, against 6.5·10⁴, 9.3·10³ and 1.8·10³ for the committed design. With the ``vctrl`` diode and the ``vbp`` generator at L = 4 µm (42 times their gate area, at the same ``vctrl``) and the bias pole at 3 kHz, they read 5.3·10³, 1.5·10³ and 860. With the core's PMOS mirror and ``vbp`` diode also at L = 2 µm (the ``vbp`` diode's width not yet retuned, so ``vbp`` sat 80 mV low), they read 3.8·10³, 1.3·10³ and 820. With the whole reference chain then at twice its current (200 µA from the bias, 400 µA into ``vctrl``, and the DAC reference doubled so that the LSB keeps its hertz), they read 2.1·10³, 630 and 450. The white floor falls only with current, because the ``vctrl`` diode's own thermal noise and the PMOS mirror's lead it at 10 MHz. Single-seed ``gcmodel noise`` runs on the tt parameters with these spectra fitted as W + F/f read 21 to 25, 17 to 18 and 9.5 to 11.8 ps of random jitter over seeds 1 to 3. Only the last meets the 12 ps of ``random_jitter``, with little margin. It costs about 0.7 mW, and the larger ``vctrl`` diode adds about 3.5 pF to ``vctrl``, which the doubled current partly offsets in the proportional path's lag.

   That last point was then sized in the same extracted netlist at tt: the ``vctrl`` diode as 20 fingers of 5.2/4 µm and the ``vbp`` generator as 10, the PMOS mirror as 4 and 8 fingers of 20/2 µm, the ``vbp`` diode as 2 fingers of 32/2 µm (``vbp`` at 0.812 V against 0.821 V today), the dump amplifier's bias at 8 DAC units so that its current stays at 1.8 µA, and the bias giving 200 µA and 40 µA. Its operating points at tt, ss and ff, cold and hot, keep ``vctrl`` at 0.89 to 1.00 V and the dump amplifier's tail at 176 to 339 mV. Its bias-path noise read 1.9·10³, 560 and 400 Hz²/Hz at 100 kHz, 1 MHz and 10 MHz, and the decade fit was within 3.2 dB. On the tt parameters with that fit, ``gcmodel noise`` read 8.2, 9.2 and 9.5 ps of random jitter over seeds 1 to 3, ``gcmodel relock`` at N = 19 locked from all 16 start phases within 7.98 µs, and ``gcmodel hold`` lost lock 0 times in 200,000 cycles. The same runs with only the two long devices and the slower bias pole read 20 to 25 ps, and one of 16 relock phases did not lock. The same edits with the filter at 30 pF, on the ss and ff netlists and parameter files of ``signoff sim`` runs of the model bench, read 875 and 3.6·10³ Hz²/Hz at 100 kHz and 215 and 490 Hz²/Hz at 10 MHz. There ``gcmodel noise`` read 9.2 to 12.0 ps at ss and 16.1 to 20.0 ps at ff over seeds 1 to 3, and ``gcmodel relock`` locked from all 16 phases at N = 13 and 19 in at most 11.5 µs at ss and 10.8 µs at ff, against the 10 µs of ``relock_time``, of which the held load's start-up wait takes 2 µs. ``gcmodel hold`` lost lock 0 times in 200,000 cycles at both. So this point meets the noise rows at tt only, and ff needs several decibels less again. With the reference chain at three times its current instead (about 1.4 mW more), the same runs read 7.7 to 9.6 ps at ss and 11.8 to 14.2 ps at ff, and relock at N = 13 within 8.5 and 9.2 µs. At ff the ring sits in a low band at N = 13, where ``vctrl`` moves the frequency 2.7 GHz/V against 1.5 GHz/V at tt, so that corner sets the current the chain needs. A review of this plan (design review, "Review of the bias-path noise plan") found it short. On the committed bias at 2×, tt read 10.3 to 11.5 ps at N = 19 and 12.2 to 14.6 ps at N = 13, and ss at N = 13 read 13.6 to 20.1 ps at 2× and 12.1 to 17.8 ps at 3×. With 64 start phases, relock missed 10 µs at ss and ff at both currents. A 30 pF filter is left 17 to 41 % short by the one-shot. The plan is not a fix yet. These are hand runs on edited netlists with no layout, and none of the sizes is drawn yet.

   With the gains chosen in noise (a quarter of an LSB and Ki 1/128 LSB), the bias path must fall 14 dB at every corner and at both bands, and the circuits are designed to 17 dB. A third set of ``.noise`` trials, run by hand outside CI on copies of the model bench's decks of commit 15ff3b1 (ss at N = 13, ff and tt at N = 19, the gains of each deck kept), tried an RC low-pass from ``vctrl`` to the three footers' gates and from ``vbp`` to the three headers' gates, with ``res_high_po`` resistors (about 50 and 100 kΩ) and MOS gate capacitors. The reductions of the frequency noise at 100 kHz, 1 MHz and 10 MHz were 2.4 to 3.6, 17.7 to 19.8 and 33.8 to 35.8 dB with a pole near 100 kHz (31 and 16 pF), 13.1 to 15.5, 31.6 to 33.8 and 46.8 to 47.4 dB near 20 kHz (160 and 83 pF), and 18.6 to 20.9, 36.4 to 38.3 and 48.9 to 49.3 dB with twice the resistance on the same capacitors, near 10 kHz. Only the last meets 17 dB at 100 kHz in all three cases, ff being the weakest because the resistors run low there. Its capacitors take about 32,000 µm² of gate, more than the whole drawn core. Four times the gate area of the ``vctrl`` diode and the ``vbp`` generator alone gave about 5.5 dB. The filter leaves the gate voltages unchanged at DC, but the kit's models carry no gate leakage, so that check says nothing about leakage through 32,000 µm² of thin oxide. The proportional cells inject into ``vctrl`` today, so behind such a filter their step would see a pole of 1.4 to 1.9 µs at 100 kHz and 7 to 19 µs at the slower poles, and the proportional path needs its own way to the ring. None of it is drawn. The same trials found that ``res_xhigh_po`` is noiseless in ngspice, because its body is a voltage-dependent behavioural element. The bias block's ``XR_FILT`` and ``XR_ONESHOT`` are of that kind, so their noise is missing from every bias-noise run; counting ``XR_FILT``'s noise moved ss at N = 13 by 0.03 dB at 100 kHz.

   The spectra of those trials were then fitted by ``gcnoise fmfit`` into copies of the model bench's parameter files of the same cases, and ``gcmodel noise``, ``relock`` over 64 phases and ``hold`` over a million cycles were run at the chosen gains with seeds 1 to 3, by hand outside CI. Each run keeps the proportional step as measured today, so it assumes that the step reaches the ring by a path of its own, which is not designed. With the pole near 100 kHz the model read 2.8 to 3.0 ps of random jitter at ss, N = 13, 2.8 to 3.4 ps at ff, N = 19 and 1.7 to 1.9 ps at tt, N = 19, relocked from every phase within 7.0 to 8.1 µs and lost lock in none of the runs. The 20 and 10 kHz poles read 1.3 to 2.6 ps. The unfiltered spectra read 75 to 774 ps, or no lock at all, with 3 to 29 of the 64 relock phases unlocked. So the 1 and 10 MHz decades decide, as the review found, and the 14 dB budget that the README gives at every offset is needed only there: a filter that removes 3 dB at 100 kHz and 18 to 36 dB above 1 MHz meets the model's aims in these three cases. The other three cases, the crossings and a proportional path behind the filter were not run.

   A filter on ``vctrl`` also slows the fine DAC, whose current arrives there, so the model was given a first-order lag on the fine code's share of the frequency (a scratch copy of the model, outside the project, bit-identical to the model at zero lag). At the reset gains, on the same six parameter files and seeds 1 to 3, a lag of 1.6 µs (the 100 kHz pole) or 8 µs (the 20 kHz pole) left every run unlocked: the noisy and hold runs never locked, relock left all 64 phases unlocked and the cold start never calibrated. In the logic bench's scenarios 13 of 26 cases failed at 1.6 µs. ACQUIRE steps the fine code by 16 to 2 LSB a decision, so behind the pole only the proportional cell acts fast and the quiet test before a gear shift never passes, and a preset straight into TRACK failed above a lag of 0.1 µs, because the reset gains put the loop's zero near 300 kHz. With noise the loop held up to 30 ns (a pole near 5 MHz). So the integral path cannot stay behind the filter: the fine DAC and the proportional cells must both reach the ring by paths of their own, and only the bias reference may go through the filter.

   A fast proportional path behind the filter was then tried on the schematic at tt, band 32 and code 128, by hand outside CI, with the 100 kHz filter on both gate nodes and the proportional cells taken off ``vctrl``. Small NMOS sinks on each stage's pull-down node (``bot``), steered between ``bot`` and a dump, stepped 1073, 883, 845 and 715 kHz for 1, 1/2, 1/4 and 1/8 LSB against today's 449, 224, 111 and 55 kHz. ``bot`` sits at 57 mV on average, so the footer and the sinks work as conductances in triode, and the switches' own capacitance on ``bot`` (about 23 fF a stage moved the ring 4.9 MHz) set the steps. Each steered sink also moved its gate charge between triode and saturation and kicked the filtered node by 37 to 163 µV a decision, and neither half-size dummies nor switched-off copies balanced it. Sinks left on ``bot`` at all times, whose gates are switched between two replica levels 21 mV apart (lvt PMOS feeds from the bias, NMOS diodes and 6 pF each), stepped 500, 245, 117 and 66 kHz with lags of 1 to 4 ns, within 20 % of today's steps at band 32 and 11 to 21 % below them at band 63, and their noise added about 3 % to the filtered spectrum. After a dense train of decisions the replica levels sagged 1.4 mV and left the ring 70 kHz fast for 50 to 100 ns. That variant was run at tt only, without mismatch, at no other corner and not in the loop, and the fine DAC would need a fast path of the same kind. The core that was built instead gives the fine DAC and the proportional cells a share of the ring's starving devices of their own (DCO core, "Quiet and fine shares of the ring's starving devices").

Loop logic
----------

Slow relock in tracking
   With Ki = 1/256 LSB in tracking, the integral error that the last gear leaves took up to 380 cycles to clear, because the proportional cell holds only ±½ LSB. In the logic bench 6 of 16 relock runs missed the 320-cycle budget. Tracking now uses Ki = 1/32 LSB, and the slowest of the 16 runs locks in 142 cycles. Ki = 1/16 LSB lost lock at a target fraction of 0.625.

Long decision runs in tracking
   The first transistor loop at tt never asserted ``locked``: the decisions ran in groups of up to 11 to 24, against the limit of 6. In tracking ``fine`` held only the integral's integer part, so the on/off proportional cell had to make up the fraction alone, and a fraction near 0 or 1 gave a one-sided duty and long runs. The integral kept crossing an integer boundary, which swung the phase by up to 100 ps. The integral's fraction is now dithered onto ``fine`` by a first-order accumulator, so that the proportional cell works about a balanced duty. A short script model of the loop, not kept in the project, with the transistors' gains, the extra cycle between sampling and the code change, and the mirror node's lag, reproduced the long runs before the change and kept every run within 6 after it over 14 start cases. On the transistors at tt the logic's ``locked`` then rose at cycle 86 and held, but one run of 15 still falls in the last 64 cycles, so the bench's criterion is not met yet. A proportional weight of 1.5 LSB was tried both without the dither (runs up to 11) and with it (runs up to 13, no lock), and was not kept.

Reset missed in co-simulation
   In the loop deck the logic's reset input was low from time zero, so Icarus saw no falling edge, the registers never reset and ``prop_w`` stayed at 0. The deck now pulses the reset low after time zero.

Lock that rose after the held window began at tt
   In a 140-cycle run of the loop on transistors at tt, the loop had settled by the held window, with runs of at most 4 equal decisions and 14 ps of ``fb`` phase peak to peak, but the logic's ``locked`` rose only at cycle 102, so the bench's criterion failed. The bench places the reference pin 300 ps after a feedback edge, which puts ``clk_ref`` 443 ps after it, and the loop locks with ``fb`` about 130 ps after ``clk_ref``, so 27 early decisions slewed about 570 ps. The integral's overshoot then gave a run of 11, and the shift to tracking left a run of 15, because the integral error that gear Kp = 2 leaves is more than the proportional cell's ±½ LSB can hold. The run now lasts 180 cycles at tt. Three times as fast a ``vbp`` pole (the header bias devices at three times the width) was tried in the same run: ``locked`` rose at cycle 91, with runs up to 6 and 18.7 ps of phase, so it was not kept.

Long runs at ss
   In the 140-cycle run at ss the tracking limit cycle ran 7 late and 3 early decisions, with the phase moving 2 to 7 ps a cycle one way and 7 to 15 ps the other, so the logic never asserted ``locked``. The integral's mean lay below the target, and at Ki = 1/32 LSB it was still converging at the end of the run. This is still open.

Limit cycle of 30.7 ps at ff
   At ff the loop locked at cycle 70 with runs of at most 5, but the output's deterministic jitter read 30.7 ps peak to peak against 25 ps. This is still open, with the proportional path's lag as the first suspect.

Run-length lock rules in a loop of small steps
   With the proportional weight at an eighth of an LSB and Ki at 1/256 LSB, the model's noisy runs never locked by the run rule (no run over 6 in 32), and a change-count rule for loss of lock (3 or fewer sign changes in 64 decisions) fell 548 times in 300,000 cycles at ss. The step of an eighth holds only about ±22 kHz at ss, inside the ring's estimated flicker wander, so the locked loop drifts up to 95 ps and makes runs of up to 156 equal decisions. A 1 % frequency error, on the other hand, slips a cycle every 100 reference cycles and makes runs of about 50, so no rule on the decisions alone separates the two. Loss of lock now counts cycle slips of ``fb`` against the reference, which a locked loop that wanders 95 ps never makes, and lock needs only 4 sign changes in the last gear's 64 decisions. With 12 changes the same ss runs timed out in ``TRACK`` at 2 to 4 of 64 start phases.

Shift from 2 LSB to an eighth
   Entering tracking at an eighth of an LSB and Ki 1/256 LSB straight from the last acquisition gear, whose ±2 LSB hide an integral error of up to 2 LSB from its quiet rule, swung the phase ±350 ps with a period of about 600 cycles, and the 512-cycle timeout sent the loop back to the band search. Tracking now starts at 1 LSB and Ki 1/32 LSB and halves both in tracking gears down to the programmed values, and each change of the weight moves the integral by the cell's lost mean.

Tracking gears shifted by the clock
   Tracking gears that shifted every 32 cycles whatever the loop did left a quarter LSB and Ki 1/256 LSB slewing ±400 ps at ff, in 10 of 32 start phases, because the first gear had not pulled in the error of the last acquisition gear. A gear now shifts only once at least 3 of its first 32 decisions change sign.

Change window one pair long
   The change window kept 64 change flags, which cover 65 decisions, so runs of 21 put 4 changes in it and raised ``locked`` where the rule allows at most 3. It now keeps 63 flags for a window of 64 decisions.

Gains written in lock
   Writing a lower last gear while locked (``prop_w`` 4 and ``ki_track`` 0 after 1 and 2) left the tracking gear above the new last gear. The two-bit gear index then stepped on and wrapped to the first gear, so the weight ran at 1 LSB for 34 cycles and the integral took two handovers while ``locked`` stayed high. The Icarus logic bench found it. Every gear at or above the programmed last gear now counts as the last.

Handover on a preset
   A preset into the last gear at an eighth moved the loaded integral by 448 units, because the weight fell from the reset value of 1 LSB at the same edge. A loaded or cleared integral now takes no handover.

Benches and tools
-----------------

Ring that never started
   The loop bench's oscillator decks started at the ring's symmetric operating point, which a noiseless transient never leaves. Two ring nodes are now held apart in the operating point with ``.ic``.

Presets measured in another deck
   Codes chosen in a deck of the oscillator alone ran 4.5 MHz (about 9 LSB) slow in the loop deck, partly from the coarser time step and partly from the logic's drivers. The loop bench now refines the code in the loop deck itself, with the presets held, before the closed-loop run.

Reference 7 ns off its planned phase
   The loop bench places the reference 300 ps after a feedback edge found in a pre-run, but the main run's feedback edges fell 7 ns elsewhere. The divider's flops start from a metastable operating point, which the two runs resolved differently. The bench now sets the divider's flops with ``.ic``, so every deck starts from the same state.

Unsettled bias in the noise bench
   The fine DAC's reference settles 130 to 150 ns after enable, and 40 ns runs saw the ring drift by 10 %. The noise bench now runs 300 ns of settling once and presets the bias nodes with ``.ic`` in later runs.

Sensitivity read 35 % low
   Summing the edge shifts of an opened stage fed with a copied input read the sensitivity low, because the copied input keeps its own timing. Only the most-moved edge, two stages down the line, is used now, which agrees within 3 % with kicks in the closed ring.

Co-simulation model path folded to lower case
   ngspice folds ``.param`` strings to lower case, and a missing model file only warns of mismatched input counts while the run goes on with dead logic. The build script refuses paths with capitals or spaces, and the loop bench treats that warning as a failure.

XSPICE delays
   ``d_cosim`` and the bridges default to 1 ns of delay. Every delay is set explicitly (10 ps in, 100 ps edges out).

XSPICE time-step tolerance
   With XSPICE devices present ngspice drops ``trtol`` to 1, which tripled the time points of the loop run. The loop decks set ``xtrtol=7``, which restores ngspice's own default truncation tolerance.

Simulator noise in the loop deck
   The loop deck ran with device bypass (``bypass=1``), which every other deck leaves off. Bypassed devices keep stale currents, and the review of the first loop measured in a held-code loop deck at ff 7.7 ps rms of ``fb`` period wander and about one LSB of ``vctrl`` jitter from one reference cycle to the next, against 1.4 ps without it, so tracking chased simulator noise. The loop decks now run with ``bypass=0``, as the block benches do. In a hand run of the oscillator deck at tt (band 42, code 128), the frequency moved by 0.11 % from 50 to 200 steps a cycle and by 0.02 % from 100 to 200, and the run took 1.75 times as long at 100 steps as at 50. The loop corrects a fixed frequency error of that size, so the decks keep 50 steps a cycle.

Lock criterion that passed a slipping loop
   The loop bench asked for exactly N output edges in every reference cycle, but in lock the output edges sit 350 to 850 ps from the ``clk_ref`` edges, so a slip of hundreds of picoseconds inside the held window still counted N each cycle. ``locked`` now also needs the window's edge total and a phase drift of ``fb`` against ``clk_ref`` of at most 25 ps across the window, read by the least-squares line through the cycle-by-cycle phase (``gcmeasure phase``).

Benches over the CPU budget
   A clean-clone CI run on a loaded machine timed out the loop bench at 40 minutes at every corner, and the pending list then described results that the run had not made. The benches spent their time where no figure was read: the buffer bench let the bias settle for 150 ns from a rising enable before a 40 ns window, the tuning bench ran code 128 at every band, and the divider counted nine periods after three of settling. The buffer bench now starts from the operating point with the enable high, which holds the settled bias, and measures from 35 ns. The tuning bench runs code 128 only where a figure reads it, and the divider counts six periods after two. Benches that set no row (the phase detector's metastability search, the ring noise estimate and its check, the behavioural loop) moved to ``benches/characterisation.toml`` and run as make targets. CI prints the CPU minutes of ``make check`` and of each loop corner.

Extracted core too slow for the PLL benches
   Magic's extraction of the drawn core holds every finger as an instance of its own, 1581 devices where the schematic has 284 with ``m``. In ``core_tune`` at tt a point of 13 cycles took 68 s on it against 5.7 s on the schematic, which would have taken the tuning bench's 135 points past its time. The benches of the whole PLL now simulate that extraction with each set of parallel fingers merged into one instance with ``m`` (``layout/merge_fingers.py``), which took 13 s for the same point. In two hand runs of one deck the two netlists gave the same top-band frequency within 1 ppm. ``core_tune`` itself still runs on Magic's netlist as it stands.

Ring noise estimate on a flat core
   The ring noise estimate, which the model bench runs, opens one stage of the ``dco_stage`` subcircuits that it finds inside ``dco_core``, but the extracted core is flat and holds none. It now takes the stages from the schematic when the core is drawn, and loads each node of the opened line with all of that ring node's extracted wiring (about 69 fF) in place of the wire-load capacitors that the schematic no longer has.

Results that no run made
   The README's results table carried figures from runs that were not the named one, among them loop figures from a run that had timed out. The table is now written by ``scripts/results_table.py`` from a sign-off run's own logs, and names that run.

Bias bench loads
   The bias bench loaded ``iref_dac`` with a 256-unit diode where the DCO has 174, and left out the gates of the mirrors that each reference drives. Each output now carries its real diode and the gates of the main mirror, the 510 DAC cell units and the 3 proportional units. The bias still starts at ss.

Loop decks run outside sign-off
   Loop decks rerun by hand with ngspice missed the start-up file that ``signoff`` writes, which sets ``ngbehavior=hsa`` for the kit. The oscillator then ran 1.4 % (ss) and 8 % (ff) away from the presets that the bench had chosen under ``signoff``, and both loops ran away. Decks are now run only through ``signoff sim`` or the make targets.

Enable dropped in the buffer bench
   In a sign-off run of the buffer bench started from the operating point, 14 of 36 mismatch samples lost or distorted their oscillation, and 4 of those failed with "timestep too small". The kit cells' rail came through 1 nH with no decoupling and fed the enable buffer and the tie cells of the codes. In a failing sample the enable fell to 0 V about 15 ns into the run, which stopped the ring. With 200 pF and 1 Ω on the rail the rail still swung from 1.3 to 2.9 V in a sample at ff, so the codes are now driven from sources through 50 Ω, as in the tuning bench, and the rail keeps its decoupling. All 36 samples then ran, within 49.2 to 52.0 %.

Supply ringing in block benches
   1 nH against 10 pF with no damping resonated at 1.6 GHz, at the divider's input frequency, and an ss run stopped with "timestep too small". The benches use 200 pF of decoupling with 1 Ω in series.

Preset that the loop deck never loaded
   Once the logic took its presets through the APB registers, the co-simulation wrapper needed ten reference edges to write CONTROL, PRESET, PRESET_INTEGRAL and COMMAND, and the codes came out on the twelfth. The loop deck still gave four burst edges and dropped ``preset_load`` after them, so its pre-runs measured the reset codes (band 32, code 128) and the main run started a band search. The burst is now exactly twelve edges with ``preset_load`` high through the ninth, since a thirteenth edge would already apply a decision.

Phase step offset by the reference pin
   The two-run window placed the reference's source edge at the planned phase, but the phase is read at the reference pin, which crosses mid-supply 90 ps later at tt through the 150 ps edge and the 50 Ω source into the pin's load. A planned 150 ps step became about 230 ps. The pre-run now records the pin's delay on the last burst edge, and the window subtracts it.

Model started one cycle early
   The model's step run placed its first phase on the edge at which the preset codes come out, while the transistor deck's first regular reference edge is the one after it, which makes the first decision. The model's dither and every later code ran one cycle ahead of the transistors. The step run now lets the codes come out first, so that its cycle 0 is the first decision in both.

Model table 1.5 LSB off at the operating code
   The model's oscillator table, measured at codes 0, 64, 128, 192 and 255 and scaled to the top level at code 128, put the target 1.5 LSB away from where the loop deck found it, because the DAC's curve bends between its points. A tracking loop dithers within one LSB, so the model and the transistors ran at different frequencies from the same codes. The loop bench now anchors the model's band at the two codes that bracket the target in the loop deck itself, and the model's runs of the two-run form use that file.

Acquisition step in a short transistor window
   A 32-cycle transistor window that started 150 ps off in gear Kp = 2 was still acquiring at its end (longest run 9), because the model's own settling run from the same start locked only at cycle 93. The specification's two-run form asks for a transistor run started in lock, so the window now starts on the lock point in tracking, with the integral's fraction set so that the proportional cell dithers about the target, holds 16 cycles, and then takes a 60 ps reference step whose recovery is compared with the model's.

Window started from another pre-run's state
   The transistor window took the mirror level that its pre-run ended at as its own starting level, while that pre-run had itself started from the level of the one before. The two decks then differed from time zero, and the first feedback edge fell 34 ps away from the pre-run's, so the window began 26 ps off the lock point and its first ten decisions ran one way. The window now starts from exactly the state that its pre-run started from.

Presets lost after the wrapper's CONTROL read
   The co-simulation wrapper was changed to read CONTROL before writing it back with the pins' divide ratio, so that the gains keep their reset values. The read took two more reference edges, the codes came out on the fourteenth, and the twelve-edge burst ended before them, so every pre-run measured the reset codes (band 32, code 128, 916 MHz at tt) whatever code it asked for. The burst is now fourteen edges and ``preset_load`` is held to 28.5 ns.

Carry kick at the major carry
   Crossing fine code 127↔128 advanced the phase by 7.1 ps at tt, 6.7 ps at ss and 9.3 ps at ff, in either direction. The dump node was a diode that sat 31 mV above ``vctrl`` at code 128, so the drains of the arriving cells carried that step into ``vctrl`` at each major carry. A PMOS follower whose gate an amplifier sets now holds the dump node at the ``vctrl`` level, and each bit is steered make-before-break by cross-coupled NOR gates fed from a matched true and complement. The worst kick is now 1.3 ps at tt, 1.2 ps at ss and 3.5 ps at ff. A driver of eight transistors a bit ran faster in simulation but kicked 0.47 of a decision at ff, so the latch was kept, at twice the simulation time of every deck that holds the DCO.

Band overlap short at ff hot
   At ff at 105 °C and 1.71 V, one of the crossings that ``make crossings`` runs, the least overlap of adjacent bands is 0.247 of the fine range, against the 0.25 that the corners hold. Hot devices at the low supply narrow the fine DAC's span relative to the band step at that band. Not fixed yet; the corners' rows hold.

Quiet and fine shares of the ring's starving devices
   The bias path's noise reached the ring through ``vctrl`` and ``vbp``, which carried the fine code as well, so a filter on them slowed the fine DAC past what the loop holds (see "Bias-path noise that holds the loop out of lock"). Each stage's header and footer are now split into a quiet share of 26 units, whose gates sit behind RC low-passes from a reference diode pair of their own, and a fine share of 4 units, whose gates are the fine DAC's diode (``vctrl``) and its header copy (``vbp``). The fine code and the proportional cells still reach the ring within a few nanoseconds, and the reference chain's noise reaches it only below the filters' poles.

   The first split was run by hand outside CI on the extraction of the previous core with the new devices edited in (``signoff sim`` of a scratch bench that called ``biasnoise.py``, at tt, band 32, code 128). It kept the fine diode at 2 units of 5/0.5 µm, drove 8 fine units a stage from a DAC at 3.75 times its unit current, and filtered near 10 kHz. It read L = -66.7, -95.5 and -122.6 dBc/Hz at 100 kHz, 1 MHz and 10 MHz, 9 to 10 dB under the previous core's N = 13 band and 7 to 8 dB short of the design target, and the fine diode and its header copy gave 75 % of it, mostly flicker. At L = 2 µm and four times the width they read -69.9, -102.9 and -125.5 dBc/Hz, and the fine diode's thermal noise and the DAC reference led at 1 and 10 MHz. With the DAC at 7.5 times its unit current into 4 fine units a stage, the cells' gates behind an RC of their own and the quiet filters near 2.3 kHz, the same runs read -79.5 to -72.0, -114.3 to -104.4 and -136.9 to -128.1 dBc/Hz at the bands nearest N = 13 and 19 at tt, ss and ff, 3.7 to 8.7 dB inside the design target. The unit cell is now 1/2 µm, twice the old width at a higher density, because a 0.5/2 µm unit at that current sat too deep in strong inversion for the cells' headroom at ss, and the DAC reference has 23 units.

   On the drawn core the model bench at ss, -40 °C and 1.71 V (``signoff sim benches/crossings.toml model``, outside CI) then read -75.2 and -72.5 dBc/Hz at 100 kHz and -129.4 and -126.6 dBc/Hz at 10 MHz at the N = 13 and N = 19 bands, up to 0.9 dB over the ss budget. The fine diode and its header copy still gave 60 to 70 % there. With the diode at 14/4 µm six times, four times its gate area at the same W/L, and the copy made as large, carrying the diode's full current into a header diode of eight times the area, the same run read -77.7 and -75.0 dBc/Hz at 100 kHz and -131.8 and -128.9 dBc/Hz at 10 MHz, inside the budget.

   The fine diode's current runs from 150 to 594 µA across the code (a 150 µA bleed from the reference keeps it alive at code 0), so the fine share is no linear mirror where the footers leave saturation. At tt and band 30 the 64-code steps read 30.2, 25.6, 21.2 and 17.1 MHz from code 0 up, so the largest step is 1.8 times the smallest.

Dump amplifier tail at code 0 after the split
   The long fine diode holds ``vctrl`` at 0.70 to 0.72 V at code 0, about 0.2 V lower than before, and the amplifier's standard NMOS pair then left its tail 24.6 mV over saturation at ss (``dump_headroom`` on the edited extraction). With an lvt pair of 4/2 µm the tail read 103 mV at ss and the offset 3.04 mV at ff, code 0, where the follower now carries 450 µA. The pair is now 8/2 µm and the follower 640 µm, and on the drawn core the tail reads 138 to 424 mV over saturation and the offset -1.2 to +2.6 mV at tt, ss and ff.

Uneven major carry from switch drops
   With the DAC at 7.5 times its unit current, the minimum-width steering switches of bits 3 and 4 carried 14 and 28 µA and dropped about 0.3 V, so their cells lost current to channel-length modulation. The step across code 127 to 128 read 2.55 LSB at ss (``carry_kick`` on the edited extraction). Switches scaled with their cell current took it to 1.01 LSB.

Carry kick from switch skew
   With switches scaled with their cell current, bit 7's 12 µm gates turned over about 70 ps after the small bits' minimum ones, and the carry kicked the phase by 0.77 of a decision at ss, against the 0.5 of ``carry_kick``. The steering latches were doubled, and every switch is now 6 µm wide, one load for every latch. On the drawn core the kick read 0.15, 0.48 and 0.36 of a decision at tt, ss and ff, while bit 7's larger drop leaves the carry step at 0.61, 0.30 and 0.74 LSB. At 12 µm for every switch the edited extraction read 0.71 and 0.88 LSB at ss and ff but a kick of 0.56 and 0.54, so the narrower switches stay. The DNL is no row, and the code stays monotonic.

Filter switches that stayed open at low levels
   The filters' fast-charge switches were lvt PMOS in wells on their diode side, as in the bias. ``vbp_f`` and the DAC gate line sit at 0.6 to 0.75 V, where such a switch is barely on, and a start-up run at tt (``core_startup``, band 32, code 128) read the DAC gate line 13 mV high and the frequency 1.12 % low at the end of the 2.05 µs wait, still 0.83 % low 8 µs later. Those two switches are now NMOS, driven by the pulse's complement. The same run on the drawn core (``make core_startup``, outside CI, before the one-shot took a single resistor segment and 10 pF) then read ``vbp_f`` 22.2, 9.6 and 91.0 mV high and the DAC gate line 2.7, 1.3 and 31.7 mV high at the end of the wait at tt, ss and ff, and the frequency 2.22, 0.69 and 15.1 % low, still 1.90, 0.15 and 12.1 % low 8 µs later. Both nodes start from the supply, where the clamps hold them while ``en`` is low, and the sinks that pull them down, the header diode's 57 µA and the bias's 20 µA into the DAC reference, wait for the bias's own start and cannot move 30 pF by about 1 V before the pulse ends, least of all at ff, where the pulse is shortest. The start-up is not mended, and it is listed under ``core_startup``.

One-shot resistor split into segments
   The filters' one-shot first took its 1.4 MΩ as three ``res_xhigh_po`` segments in series, because a single one is longer than the filter block is wide. With the core's tighter solver options the band drift deck at ss stopped on "singular matrix: check node xdco.oneshot0" at its operating point, the node between two segments, and the bench fails on that line. The one-shot now has one 80 µm segment (about 460 kΩ) on three times the capacitance, and its implant is widened to the layer's least width where it stands alone.

Filtered nodes walked by the simulator
   The quiet share's filtered gate nodes keep any charge that the simulator loses for tens of microseconds. In ``band_drift`` at ss the frequency rose a steady 0.46 MHz/µs after the band switch, against the 0.1 MHz/µs of the row, and a transistor loop window at ff drifted away from its reference step. Transients of that deck, run by hand with the nodes saved, showed ``vbn_f`` rising 0.7 mV/µs and ``vbp_f`` falling 0.2 mV/µs with the step held at 16.8 ps (50 a cycle), while runs at 2.5 and 5 ps held both within 0.03 mV/µs, and so did runs whose larger step cap left the step to the error control (25 to 40 ps). Linear capacitors in place of the MOS filter capacitors changed nothing, so the lost charge is the quiet devices' own gate charge under a swinging drain. Gear integration cut the walk to 0.14 mV/µs, ``xmu`` = 0.45 to 0.08, ``reltol`` = 1e-4 to 0.12, and both of the last together to within 0.01 mV/µs of the 2.5 ps run for 18 % more CPU. With those two options in every deck of the core, the clean-clone CI run of c111fa7 still read 0.49 MHz/µs of band drift at ff, and the damping moved the ring's frequency by 0.45 % between 50 and 200 steps a cycle and 0.17 % between 100 and 200, against the 0.25 and 0.05 % of ``step_decks`` and ``step_converged``. With ``xmu`` = 0.49 and ``reltol`` = 1e-4 the time-step bench read 0.011 and 0.019 % at tt, and the nodes walked 0.04 and 0.06 mV/µs at ss in the same hand runs. Every deck of the core now runs with those options. The clean-clone CI run of 96307c1 then read 0.161, 0.010 and 1.02 MHz/µs of band drift at tt, ss and ff. At ff the nodes still walked 0.08 mV/µs each at a 5 ps step, so not all of it is the step's. The drift is not mended, and ``band_drift`` is listed in ``signoff/pending``.

   A third attempt sought simulator options that hold the nodes still at ff, the worst corner, on the drawn core of commit 96307c1. Each run is the bench's own deck at ff, cut to 0.6 µs, run by hand with the sign-off's start-up file, with the filtered nodes saved (walks over the first 0.5 µs, frequency rate between the bench's first two windows, CPU of the one run):

   .. list-table::
      :header-rows: 1

      * - Options
        - ``vbn_f`` (mV/µs)
        - ``vbp_f`` (mV/µs)
        - Drift (MHz/µs)
        - CPU (s)
      * - the decks' own (trapezoidal, ``xmu`` 0.49, ``reltol`` 1e-4), 24.6 ps step
        - +0.11
        - -0.83
        - 0.94
        - 186
      * - the same at half the step
        - +0.64
        - -0.48
        - 1.95
        - 193
      * - the same with ``abstol`` 1e-14
        - +0.10
        - -0.52
        - 0.68
        - 170
      * - ``reltol`` 1e-5
        - +0.03
        - -0.18
        - 0.18
        - 462
      * - ``reltol`` 1e-5 without ``xmu``
        - +0.04
        - -0.26
        - 0.29
        - 452
      * - Gear, ``reltol`` 1e-4
        - +0.13
        - -0.04
        - 0.32
        - 276
      * - Gear, ``reltol`` 1e-5
        - +0.10
        - -0.08
        - 0.29
        - 563

   No DC path reaches either node (the kit's models carry no gate current), and the walks move with the integration method, the tolerance and the step, where a physical drift would not, so most of the walk is the simulator's. No setting holds the drift within 0.1 MHz/µs at ff, and the best, 0.18 MHz/µs, takes 2.5 times the CPU of the bench, which the CPU budget cannot carry. The rows stay unmet, with the CI run's figures in ``signoff/pending``.

Filtered noise that the fit cannot follow
   Above the quiet filters' pole the reference chain's flicker falls as 1/f³, steeper than any of the fit's first-order sources, so the fit lies up to 10 dB under the measured density below 30 kHz and within -0.3 to +1.4 dB above it. The loop's integral path follows frequency wander that slow, so the model takes the fit as it is, and the model bench prints the fit's error on both sides of 30 kHz.

Dump amplifier offset under mismatch
   The dump amplifier's offset was judged only without mismatch. Over 12 fixed-seed mismatch samples at tt (``signoff sim`` of ``dump_headroom`` with ``--samples 12``, the extracted core of commit 0d4467f, outside CI) the dump node sat -8.2 to +4.1 mV from ``vctrl`` (one sigma 3.4 mV) against the ±3 mV of ``dump_offset``, and the carry bench over the same 12 samples read a worst ``carry_kick_decisions`` of 0.67 against 0.5 in the 6 samples that finished (0.09 to 0.67), while the other 6 had not finished after 35 minutes and were stopped. Trials on the extracted core, outside CI, each with the offset over the same 12 samples and the mirror poles from gm/Cgg at the operating point at tt (today 25 and 37 MHz):

   .. list-table::
      :header-rows: 1

      * - Trial
        - Loads, NMOS mirror and pair
        - Amplifier bias
        - Offset over 12 samples, sigma
        - Mirror poles
        - Result
      * - B
        - standard 5/8 loads, 5/8 mirror, 8/5 pair (40 µm² each)
        - 16 units
        - -1.9 to +2.8 mV, 1.2 mV
        - 4.4 and 8.2 MHz
        - carry kick 0.120, 0.460 and 0.478 at tt, ss and ff; poles far too low
      * - C
        - as B
        - 32 units
        - -2.2 to +3.8 mV, 1.9 mV
        - not read
        - tail headroom fell to 112 mV at ff
      * - D
        - standard 2 × 10/2 loads, mirror and pair (40 µm² each)
        - 28 units
        - -2.4 to +2.7 mV, 1.3 mV
        - 20.6 and 28.2 MHz
        - poles below 30 MHz
      * - E
        - as D
        - 44 units
        - -4.4 to +3.4 mV, 2.1 mV
        - 27.7 and 40.7 MHz
        - offset
      * - F
        - as D, pair 4 × 10/2 (80 µm²)
        - 40 units
        - -2.3 to +3.4 mV, 1.5 mV
        - 26.2 and 37.9 MHz
        - offset and first pole
      * - H
        - standard 4 × 10/1 loads and mirror, pair as F
        - 48 units
        - -4.5 to +4.1 mV, 2.2 mV
        - 42.0 and 55.0 MHz
        - offset
      * - I
        - standard 4 × 10/4 loads, mirror and pair (160 µm² each)
        - 96 units
        - not read
        - not read
        - the layout script's bias rows did not hold the devices: the extraction shorted ``iref_dco`` and ``iref_dac`` to the substrate's net

   Every trial kept ``dump_tail_headroom`` and the nominal ``dump_offset`` met at tt, ss and ff, and B passed DRC and LVS as drawn by the layout script. A shorter length buys the poles back but loses the matching, and more current at the same area raises the poles but also the offset at these sizes. The systematic offset of 0.8 to 2.1 mV at the corners leaves the random part about 1 mV at three sigma, so the loads need about four times the area of D at four times its current, which trial I tried and the layout's bias rows could not hold. None of it is in the design, which keeps today's amplifier. The trial netlists are not kept in the project.

Carry steps under mismatch
   Over 12 mismatch samples at tt, the step at a major carry of the fine DAC scattered by up to 0.84 LSB (one sigma), with a worst DNL of 1.90 LSB, and three samples stepped slightly down at a carry. No fix is in place yet.

Agreement read the limit cycle's phase
   The loop bench compared two runs that met the 60 ps reference step at different points of their limit cycles, about 20 ps peak to peak. In the clean-clone CI run of 6672709 the slopes of the recovery agreed within 2 % at tt, but three quarters of the step were recovered at cycle 11.4 on transistors and 14.0 in the model (22.9 %), and at ff the model met the step already slowing and read 34.9 %. Replaying the transistor windows' decisions in the model showed a second cause: the model's first cycle ran with the proportional cell up whatever its phase, while on transistors the first cycle follows the decision of the last start-up burst edge, and that one cycle of the proportional step moved the phase 6 to 10 ps at ss and ff. The model's step run now takes the transistor loop's own decisions from the load's edge up to the step (``gcmodel step --decisions``, read from the window by ``gcmeasure samples``) and decides for itself from the step on. On the stored windows of that CI run this read 3.2 % at tt and 12.6 % at ff, while at ss the model, 0.3 ps a cycle faster than the transistors under the same codes, did not recover three quarters of the step in the 16 cycles after it. The transistor window now runs 40 cycles, 20 after the step.

Proportional step read from two short runs
   The model's block fits took the proportional step as the difference of two 13-cycle oscillator runs, with the cell off and on, and its lag from a separate step of the fine code from 64 to 96. The step is about 0.07 % of the frequency, and each short run still carried a few hundredths of a percent of start-up: at ff the fits read 510 kHz, while hand runs of 400 ns of the same oscillator (band 9, code 130, with the start-up file that ``signoff`` writes) read 571 kHz, and a 48 ns square wave on the cell gave the mean of the two static frequencies within 2 kHz. With the transistor loop's decisions replayed, the model ran 1.1 ps a cycle behind the transistors at ff. The fits now read the proportional step and its lag from one run in which the cell turns on 50 ns and 30 cycles after the start, fitting 20 cycles before the step and the last 35 of the 70 after it. The 50 ns matter: the ring runs 0.24 % fast for its first 20 ns from the operating point (815.2 against 813.25 MHz in those hand runs), and a first version of the step run with only 30 cycles before the step read the step as 434 kHz at ff and as -324 kHz at tt. In ``signoff sim`` runs of the loop bench the settled step run read 575 kHz and a lag of 4.4 ns at ff (3.4 ns from the fine code step) and 518 kHz and 5.0 ns at tt. In the clean-clone CI run of 2420a70 the agreement read 3.3 % at tt, 13.4 % at ss and 10.1 % at ff.

Model agreement at the chosen gains
   With the tracking weight at an eighth of an LSB and Ki at 1/256 LSB, ``agreement_pct`` has missed its 20 % at one corner or another in every run. Three attempts were recorded in ``signoff sim`` runs of the loop bench on the schematic, each at tt, ss and ff. In the first (50 cycles, the reference 15 ps later from cycle 20) it read 19.5 % at tt and 18.9 % at ss, both from the limit cycle's peak to peak, while at ff the model did not recover three quarters of the step within the window, so the bench stopped without a figure. In the second, with the worst start searched within two Ki steps and a picosecond of the lock point and the model taking each proportional cell's step with its own sign, it read 24.1 % at tt and 34.8 % at ff (three quarters recovered at cycle 14.9 on transistors and 20.0 in the model), and at ss the model again did not recover. In the third, with the table anchored with the reference running and 36 cycles after the step, it read 30.9 % at ss (a limit cycle of 3.41 ps on transistors against 4.47 ps in the model, and a recovery of 0.52 against 0.43 ps a cycle); the runs at tt and ff did not finish. On the extracted core, in the ``signoff run`` of d2e28ff, it read 6.8 % at tt (a limit cycle of 5.87 ps on transistors against 6.27 ps in the model, and ramps of 0.450 and 0.439 ps a cycle), 117 % at ss, where the model run free from the worst start swung 8.72 ps over the held cycles against the transistors' 4.01 ps and recovered at 0.35 against 0.58 ps a cycle, and no figure at ff, where the model did not recover three quarters of the step in the 36 cycles after it (its limit cycle 12.2 ps against 7.8 ps). At these gains the loop recovers a 15 ps step at 0.35 to 1.1 ps a cycle and holds a limit cycle of 3 to 8 ps, so the row compares figures a few picoseconds wide: one picosecond of limit cycle, or two cycles of a slow ramp's crossing, is already 20 to 30 %. The slopes agreed within 1 to 2 % at tt and ff in the first two attempts and within 3 % at tt on the extracted core. The extracted core's ss and ff runs also show a model that swings more than the transistors from the same start, by 4.7 and 4.4 ps, whose cause is not found yet: the extracted lag (9.6 ns at ss) and the model's reading of the preset integral are the first suspects. The row is listed in ``signoff/pending`` with its best figures, and a model that never recovers the step now leaves the row without a figure while the window's other figures stand. A later ``signoff sim`` run of the loop bench at tt on the extracted core, with every transient deck on the KLU solver, gave block fits that differed from the Sparse run's in the sixth figure. The preset moved from code 201.168 to 201.167, the model's worst start from +8 to -8 integral units, and the row read 48.6 %: a limit cycle of 4.89 ps on transistors against 7.26 ps in the model, and ramps of 0.529 and 0.571 ps a cycle. The row therefore moves by tens of percent with the start that the worst-start search picks among starts whose held DJ differs by a fraction of a picosecond. The ss window of the clean-clone CI run of 8b8f434 was then read cycle by cycle beside the model, by ``gcmodel step`` runs on that run's parameter file with the window's decisions replayed up to the step. The model fell by about 0.3 ps a cycle over the held cycles, where the transistors stayed within 4 ps, and after the step it climbed at 0.35 against 0.58 ps a cycle. Cycle by cycle the two agreed within 0.2 ps wherever the fine code stepped down or held, and parted where it stepped up from 112 to 113: there the transistors moved 1.4 ps further over the next two cycles. Lowering the model's two points measured in place by 20 kHz (17 ppm) brought the held cycles within 1 ps of the transistors, but the recovery still parted by 0.18 ps a cycle, and a lag of 2 to 6 ns in place of the fitted 9.6 ns changed neither. The DCO alone does not do this: in runs of the extracted core outside the benches at ss (band 53, kit buffers on the code pins, the DCO bench's supplies), codes 112 and 113 held still read 1186.808 and 1187.182 MHz, and bit 0 stepped 112, 113, 113, 113 every 16 ns read 1187.090 MHz over eight patterns, within 1.3 kHz of the static mean. So the 17 ppm and the one-sided step come from the top level around the core, which the model does not hold, and their cause is not found yet. The carry-kick bench, rerun at tt on band 45, reads its reference steps of one LSB as +478 and -554 kHz 50 ns after they are made, which a single lag taken from the proportional cell does not describe either.

Feedback counter against its fastest clock
   The flow's default adder mapping built the 12-bit ``fb_binary`` incrementer as a chain of ten ``sky130_fd_sc_hd__ha_1`` cells. On the synthesised netlist at the slow corner, with ideal clocks and no wires, the path to ``fb_binary[11]`` took 5.40 ns against 3.0 ns required at the 3.5 ns feedback period that the counter sees at its fastest (the ff top band divided by 13, with 10 % margin). The flow now leaves the adders to ABC (``ADDER_MAP_FILE`` empty), and the routed logic meets with 0.13 to 0.24 ns of slack there. The flow was never routed with the ripple adders.

``early`` to ``fine`` in half a cycle
   ``early`` leaves the phase detector's retiming flop on the falling reference edge, so the PI filter's adders and clamp have about 6.3 ns. On the first synthesised netlist this path read -2.27 ns at the slow corner, three ``clkbuf_1`` fanout buffers on ``early`` included. With ABC's adders and the flow's repair it meets with 0.47 ns, which holds while the retiming flop's delay and its wire stay within the 1.5 ns input budget of the constraints.


Behavioural loop held to picosecond steps
   ``make loop-behavioural`` closed the loop on a behavioural DCO with a lag of 3.67 ns at every corner and an XSPICE divider whose output delays came from the divider bench. The divider's gates took 1 ps each, which held the time step to 2 ps, and at tt the run stopped at 604 ns with "timestep too small" on the divider's output bridge, after 10.8 CPU-minutes. Both blocks now follow the oscillator's own phase integrator. The frequency comes from the band's fitted curve, the four proportional cells, the carry kick and the first-order lag, and ``fb`` is a smooth function of the phase over N, with the fitted delay as a phase offset and the fitted duty. No gate or bridge bounds the time step, so the run keeps the decks' 50 steps a DCO cycle, and every figure comes from the loop bench's own fits at the corner. This run is now the settling run of the ``loop`` bench, and the make target and the old fit scripts are gone.

Tap edges of a rail-to-rail ring node
   The first behavioural DCO drove its tap inverters from ring nodes that swung rail to rail, and ``ck1`` rose in 71 ps and fell in 49 ps at tt, against 118 and 107 ps in the transistor top level. The starved stages hold their nodes about 0.3 V inside the rails, so the nodes are now sines over 60 % of the rail, which give 123 and 89 ps.

Threshold decode in the behavioural DCO
   The first behavioural DCO read each code line through a steep tanh threshold, so that a line part way through its edge would still read as a bit. In a 120 ns deck of the behavioural blocks alone the decode took a third of the run (3.7 s against 2.4 s with constant codes). A settled line sits on a rail, so the decode is now linear over ``vdd``.

Full loop read before its held cycles
   ``make loop-full`` read ``locked = 0`` at tt and ss although the loop locked, because its 180 cycles left fewer than the 64 held cycles that it read at the end. The run now stops once a bench counter of the cycles with ``locked`` high passes 65.5 (``stop when``), or after 466 cycles, and reads every figure over the 64 cycles after the rise. A ``stop when`` on a vector that ``.save`` leaves out reads "no such node" at every time point, so the counter is saved too. The run starts as the settling run does, 300 ps from the detector's balance point, which it now fits itself. It had started 300 ps after the feedback edge, which at tt lies 544 ps from that point. Its run limit is the window's 15, since runs of at most 15 always give the 4 sign changes that raise ``locked``.

Feedback glitches late in the ss settling run
   At ss the settling run raised ``locked`` at cycle 223 and lost it 15 cycles later, while the model held from cycle 230. From about 2.2 µs on, each falling edge of ``fb`` was followed 240 ps later, at the reference's falling edge, by a bump that grew with every cycle. It passed mid-supply at 2.87 µs, the feedback counter then saw two or three edges a reference cycle, and TRACK read a bad count and restarted the band search. The behavioural divider took its ratio as the sum of the ``msel`` and ``s`` pins over ``vdd``, which rippled by 0.0017 at each reference edge, and it divides the oscillator's phase, about 3000 cycles at that time, by the ratio. The ripple therefore moved the divided phase by a quarter of an oscillator cycle. The ratio is now rounded to the nearest integer. The same deck rerun with the rounded ratio to 2.95 µs shows no bump above 3 mV and exactly one ``fb`` edge in every reference cycle. In a later ``signoff sim`` run of the loop bench at ss on the drawn core, the settling run locked at cycle 223 and held, against the model's 222, and no bump passed 5 mV.

CPU time of the settling run
   At tt the settling run took 1331 s of CPU for 282 111 time points over 5521 oscillator cycles, that is 51.1 points a cycle and 971 a reference cycle. It averaged 4.1 Newton iterations a point, rejected 1.4 % of its points and spent 71 % of its time in device loads. The co-simulation made no time reversals. In 300 ns runs of the same deck with one block left out for measurement only, the logic with its 25 kit buffers accounted for about three quarters of the time, and the buffers alone for 60 % and 555 of the 1160 circuit equations. The phase detector took 28 %, the output buffer 14 % and the bias 9 %, while the behavioural DCO and divider with their tap inverters ran the same 300 ns in 8 % of the time. The time points sit at the decks' 50 steps a DCO cycle and each point loads about 190 kit transistors at least three times, so the run cannot be made much cheaper without ``bypass`` or without cutting a block that stays in transistors. KLU gave the same points and iterations as Sparse and no faster factorisation at this size. A failing run no longer runs on to its limit of 466 cycles. It stops once ``locked`` falls before its held cycles or has not risen one cycle past the limit of 400, because no figure reads the cycles after that. The ss run above would have stopped at cycle 240, after about half of its 34.5 CPU-minutes. In the ``signoff sim`` runs on the drawn core the settling run took 17.0 CPU-minutes at tt and 18.2 at ss, and 14.5 at ff in a settling run on the ff run's own fits, because that run stopped at its agreement measure before it. The CI budget wants 5. At ff it rejected 7.3 % of its points and the co-simulation logged 216 time reversals, while tt and ss logged none.

Planted model fault that stopped the bench
   On the drawn core the model's planted fault, the eighth-LSB proportional cell with its two steering gates swapped, was not caught in the clean-clone CI run of 1e77ab5. Its relock figure went to 32 µs at tt and ss, past the 10 µs bound, but at tt the bench then stopped, because the noise run's noiseless twin never locked, and at ff the block fit stopped on the cell's measured step of -2 kHz. Two corners thus gave no figure, and a run without a figure counts as a crash, not a catch. The fits now keep a step of the wrong sign as measured, and the model runs it as it is. A model run that never locks leaves its own figures (the jitter, the bandwidth, the false losses of lock and the time to find a 1 % step) without a value, so those rows fail while the relock figure stands. On the ff parameter file of the same run with the cell's step set to -2 kHz, the model's relock at N = 13 read 32 µs.

Behavioural divider stopped by the KLU solver
   In the clean-clone CI run of 2f19bcf, the first with every transient deck on the KLU solver, the ff settling run's pre-run stopped at 0.53 ns with "timestep too small" on the behavioural divider's count source (``b.xpll.xdiv.bcount``), and the loop bench gave no figure at ff. The same deck with Sparse ran through. The behavioural decks of the loop bench now keep Sparse; every other transient deck keeps KLU. In the decks compared by hand at tt, KLU took the same 3813 Newton iterations as Sparse on a DCO point and factored in 1.5 s against 3.9 s of an 18.6 s run, its waveforms on the top level at fixed codes stayed within 1 nV of Sparse's, and its output edges on a transistor pre-run within 0.1 ps.

CPU budget on the drawn core
   ``make check`` must stay within 150 CPU-minutes, so that a two-core machine finishes CI within 120 minutes, and on the extracted core it has not. The sign-off run of d2e28ff outside CI spent 526 CPU-minutes in the benches alone, and the clean-clone CI run of 1e77ab5 spent 537.3 CPU-minutes in ``make check`` (6324 s of wall time on eight cores that four other loop runs shared). Three changes followed, and all three are kept. Every transient deck but the behavioural ones now factors its matrix with KLU in place of Sparse (see "Behavioural divider stopped by the KLU solver"): between the CI runs of 1e77ab5 and 2f19bcf the tuning bench fell from 86.0 to 48.8 CPU-minutes over three corners, the band-drift bench from 76.5 to 43.1, ``core_tune`` from 15.4 to 5.5 and the time-step bench from 21.0 to 11.3. The tuning bench runs the loop model's coarse table as the same decks, which the deck cache runs once a corner. The block fits run four decks at a time, and the settling run goes beside the transistor window, which shortens the wall time but not the CPU time. The clean-clone CI run of 8b8f434 spent 400.5 CPU-minutes in ``make check`` (4402 s of wall time on eight cores, which another CI run shared for its first 40 minutes), of which the ngspice settling run, the specification's form at every corner, took 53.7 CPU-minutes. What is left is spent where figures are read: the transistor window (18 to 20 CPU-minutes a corner), the settling run (13 to 18), the block fits that the loop and model benches share, the band-drift bench's 2 µs (12 to 16), the tuning bench's 128 band ends (about 16), the flow (26), and the model fault's rerun of the model bench at three corners (about 16 a corner). Meeting the budget needs cheaper circuits in the decks or a cheaper settling run, which spends three quarters of its time in the logic's 25 kit buffers and the detector.

Planted carry fault starved of the cores
   In the clean-clone CI run of 2f19bcf the planted carry fault gave no figure at any corner: its carry-kick runs, which the bench set to nice 10, had not finished after the bench's 12 minutes. The model fault's runs at three corners, four decks each at normal priority, held the cores, and a second CI run shared the machine. The carry-kick and time-step benches are short and now run at normal priority, and their time-outs are 30 and 40 minutes. In the clean-clone CI run of 8b8f434 the carry fault finished at every corner and read 2.1 to 3.3 against its bound of 0.5.

Fast charge timed before the supply was up
   The bias and the DCO core timed their filters' fast-charge switches by RC one-shots from ``en``. With ``en`` tied to a supply that ramps in 10 µs, the one-shot fired before the bias could run, and the filters then charged through their resistors alone. The one-shots are gone: the logic's ``fast_charge``, high in reset and through every unit of the start-up wait but the last, drives both blocks' switches through the new ``fast`` pin. With one unit of fast charge before a two-unit wait, ``signoff sim`` of ``bias_startup`` at tt read the current 1.1 and 1.4 % low at the end of the wait after a 100 ns supply ramp and after ``en`` rose, still 0.6 and 0.8 % low 8 µs later, because the reference diode had not finished charging the 9 pF filter when the switch opened. The wait is now three units at reset, with two of fast charge. The switch then sets the error as it opens. A canceller driven from ``fast`` turned on before the switch opened and took its charge from the reference side, so the canceller now turns on one inverter later. Trials in the same bench, each the worst error of either output current at the end of the wait over the four starts:

   .. list-table::
      :header-rows: 1

      * - Switch and canceller
        - tt
        - ss
        - ff
      * - 10 µm, 5 µm on ``fast``
        - 0.025 %
        - 0.034 %
        - 0.060 %
      * - 4 µm, 2 µm on ``fast``
        - 0.036 %
        - 0.058 %
        - 0.034 %
      * - 6 µm, 3 µm on ``fast``
        - 0.040 %
        - 0.046 %
        - 0.050 %
      * - 6 µm, 3 µm one inverter later
        - 0.029 %
        - 0.037 %
        - 0.030 %
      * - 6 µm, 2.5 µm one inverter later
        - 0.051 %
        - 0.058 %
        - 0.053 %
      * - 6 µm, 3.75 µm one inverter later (built)
        - 0.016 %
        - 0.040 %
        - 0.004 %
      * - 10 µm, 6.25 µm one inverter later
        - 0.038 %
        - 0.049 %
        - 0.036 %

   A switch whose gate rose through a 0.42/20 µm pull-up, to open slowly, read 0.15 % at tt and 0.12 % at ff with its canceller and 0.39 and 0.44 % without it. The core's three switches take cancellers one inverter later as well, the PMOS one at the bias's ratio and the NMOS ones at half their switch. Rows ``bias_settle_wait`` and ``bias_settle_late`` hold the bias's error within 0.05 %.

Transistor window that did not recover the step
   In the clean-clone CI run of d8bfb8f the transistor window at tt recovered only from -19 to -8.5 ps of the 15 ps reference step in the 36 cycles after it, short of the three quarters at which the recovery is read, and the bench stopped there, so every loop row at tt had no figure. The model recovered three quarters in about 13 cycles. The window now goes on without a recovery figure, as it already did for a model that does not recover, and takes the direction of the correction from the fitted drift of ``fb``'s phase after the step (+8.4 ps over those 36 cycles at tt in that run). ``model_agreement`` then has no figure at that corner.
