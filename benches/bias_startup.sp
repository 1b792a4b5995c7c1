Bias start-up and shut-off

* Loads copy the DCO's reference diodes, with the gates of the mirrors that they feed: the fine
* and quiet mirrors on iref_dco, and on iref_dac the DAC's gate line behind its 1.1 Mohm filter,
* which holds the 510 cell units, 9 proportional units, the dump amplifier's bias of 2 units, its
* bleed of 8 and a 20 pF capacitor. Each gate load is shorted under its gate.

* Slow supply ramp, 100 us
vsupply_slow source_slow 0 pwl(0 0 100u {vdd})
rsupply_slow source_slow series_slow 0.5
lsupply_slow series_slow vdd_slow 1n
ven_slow en_source_slow 0 pwl(0 0 100u {vdd})
ren_slow en_source_slow en_slow 50
vmeas_dco_slow vdd_slow load_dco_slow 0
vmeas_dac_slow vdd_slow load_dac_slow 0
xbias_slow en_slow iref_dco_slow iref_dac_slow vdd_slow 0 bias
xload_dco_slow iref_dco_slow iref_dco_slow load_dco_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_slow iref_dac_slow iref_dac_slow load_dac_slow vdd_slow sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_slow iref_dac_slow gate_dac_slow 0 sky130_fd_pr__res_high_po_0p35 l=1000
xgate_dac_slow vdd_slow gate_dac_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_slow vdd_slow gate_dac_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_slow vdd_slow iref_dco_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_slow vdd_slow iref_dco_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58

* Fast supply ramp, 100 ns
vsupply_fast source_fast 0 pwl(0 0 100n {vdd})
rsupply_fast source_fast series_fast 0.5
lsupply_fast series_fast vdd_fast 1n
ven_fast en_source_fast 0 pwl(0 0 100n {vdd})
ren_fast en_source_fast en_fast 50
vmeas_dco_fast vdd_fast load_dco_fast 0
vmeas_dac_fast vdd_fast load_dac_fast 0
xbias_fast en_fast iref_dco_fast iref_dac_fast vdd_fast 0 bias
xload_dco_fast iref_dco_fast iref_dco_fast load_dco_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_fast iref_dac_fast iref_dac_fast load_dac_fast vdd_fast sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_fast iref_dac_fast gate_dac_fast 0 sky130_fd_pr__res_high_po_0p35 l=1000
xgate_dac_fast vdd_fast gate_dac_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_fast vdd_fast gate_dac_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_fast vdd_fast iref_dco_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_fast vdd_fast iref_dco_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58

* Enable pulse on a settled supply
vsupply_enable source_enable 0 pwl(0 0 100n {vdd})
rsupply_enable source_enable series_enable 0.5
lsupply_enable series_enable vdd_enable 1n
ven_enable en_source_enable 0 pwl(0 0 20u 0 20.0001u {vdd} 60u {vdd} 60.0001u 0)
ren_enable en_source_enable en_enable 50
vmeas_dco_enable vdd_enable load_dco_enable 0
vmeas_dac_enable vdd_enable load_dac_enable 0
xbias_enable en_enable iref_dco_enable iref_dac_enable vdd_enable 0 bias
xload_dco_enable iref_dco_enable iref_dco_enable load_dco_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_enable iref_dac_enable iref_dac_enable load_dac_enable vdd_enable sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_enable iref_dac_enable gate_dac_enable 0 sky130_fd_pr__res_high_po_0p35 l=1000
xgate_dac_enable vdd_enable gate_dac_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_enable vdd_enable gate_dac_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_enable vdd_enable iref_dco_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_enable vdd_enable iref_dco_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58

.options method=trap klu

.control
set num_threads=1
tran 2n 160u 0 10n

* Settled currents
meas tran dco_slow avg i(vmeas_dco_slow) from=150u to=160u
meas tran dac_slow avg i(vmeas_dac_slow) from=150u to=160u
meas tran dco_fast avg i(vmeas_dco_fast) from=150u to=160u
meas tran dac_fast avg i(vmeas_dac_fast) from=150u to=160u
meas tran supply_slow avg i(vsupply_slow) from=150u to=160u
meas tran level_supply avg v(source_slow) from=150u to=160u
meas tran out_dco avg v(iref_dco_slow) from=150u to=160u
meas tran out_dac avg v(iref_dac_slow) from=150u to=160u
meas tran dco_enable avg i(vmeas_dco_enable) from=50u to=60u

* Off currents, before the first enable and after shut-off
meas tran dco_never avg i(vmeas_dco_enable) from=10u to=20u
meas tran dco_off avg i(vmeas_dco_enable) from=150u to=160u
meas tran dac_off avg i(vmeas_dac_enable) from=150u to=160u

* Find the 90 % points
let level_slow = 0.9 * dco_slow
let level_fast = 0.9 * dco_fast
let level_enable = 0.9 * dco_enable
meas tran rise_slow when i(vmeas_dco_slow)=$&level_slow rise=1
meas tran rise_fast when i(vmeas_dco_fast)=$&level_fast rise=1
meas tran rise_enable when i(vmeas_dco_enable)=$&level_enable rise=1

* Judge the start from both ramps
let ok_slow = (dco_slow gt 50u) and (dco_slow lt 200u) and (dac_slow gt 10u) and (dac_slow lt 40u)
let ok_fast = (dco_fast gt 50u) and (dco_fast lt 200u) and (dac_fast gt 10u) and (dac_fast lt 40u)
let agree = abs(dco_fast - dco_slow) lt 0.02 * dco_slow
let started = ok_slow and ok_fast and agree

* Print the figures
let iref_dco_ua_slow = dco_slow * 1e6
let iref_dac_ua_slow = dac_slow * 1e6
let iref_dco_ua_fast = dco_fast * 1e6
let iref_dac_ua_fast = dac_fast * 1e6
let startup_slow_us = rise_slow * 1e6
let startup_fast_us = rise_fast * 1e6
let startup_enable_us = (rise_enable - 20u) * 1e6
let power_mw = -supply_slow * level_supply * 1e3
let iref_dco_off_na = dco_off * 1e9
let iref_dac_off_na = dac_off * 1e9
let iref_dco_never_na = dco_never * 1e9
echo "iref_dco_ua_slow = $&iref_dco_ua_slow"
echo "iref_dac_ua_slow = $&iref_dac_ua_slow"
echo "iref_dco_ua_fast = $&iref_dco_ua_fast"
echo "iref_dac_ua_fast = $&iref_dac_ua_fast"
echo "startup_slow_us = $&startup_slow_us"
echo "startup_fast_us = $&startup_fast_us"
echo "startup_enable_us = $&startup_enable_us"
echo "power_mw = $&power_mw"
echo "out_dco_v = $&out_dco"
echo "out_dac_v = $&out_dac"
echo "iref_dco_off_na = $&iref_dco_off_na"
echo "iref_dac_off_na = $&iref_dac_off_na"
echo "iref_dco_never_na = $&iref_dco_never_na"
echo "started = $&started"
* CPU seconds of the analyses, for the CI's time table
rusage time
.endc

.end
