Bias start-up and shut-off

* Loads copy the DCO's reference diodes, with the gates of the mirrors that they feed: the fine
* and quiet mirrors on iref_dco, and on iref_dac the DAC's gate line behind its 1.1 Mohm filter and
* fast-charge switch, which holds the 510 cell units, 9 proportional units, the dump amplifier's
* bias of 2 units, its bleed of 8 and a 20 pF capacitor. Each gate load is shorted under its gate.

* Logic timing
* The logic holds fast high in reset and through every 64-cycle unit of its start-up wait but the
* last, and the wait ends after three units. A power-on reset is taken to release as the supply reaches
* its level, and en to be synchronised on the logic's clock, of 16 ns.
.param t_unit = 1.024u
.param t_lead = 80n
.param t_enable_lead = 48n
.param t_slow_open = {100u + t_lead + 2 * t_unit}
.param t_ramp_open = {10u + t_lead + 2 * t_unit}
.param t_fast_open = {100n + t_lead + 2 * t_unit}
.param t_enable_open = {20u + t_enable_lead + 2 * t_unit}

* Slow supply ramp, 100 us, with en tied high
vsupply_slow source_slow 0 pwl(0 0 100u {vdd})
rsupply_slow source_slow series_slow 0.5
lsupply_slow series_slow vdd_slow 1n
ven_slow en_source_slow 0 pwl(0 0 100u {vdd})
ren_slow en_source_slow en_slow 50
vfast_slow fast_source_slow 0 pwl(0 0 100u {vdd} {t_slow_open} {vdd} {t_slow_open + 100p} 0)
rfast_slow fast_source_slow fast_logic_slow 50
xfast_buffer_slow fast_logic_slow 0 0 vdd_slow vdd_slow fast_slow sky130_fd_sc_hd__buf_2
vmeas_dco_slow vdd_slow load_dco_slow 0
vmeas_dac_slow vdd_slow load_dac_slow 0
xbias_slow en_slow fast_slow iref_dco_slow iref_dac_slow vdd_slow 0 bias
xload_dco_slow iref_dco_slow iref_dco_slow load_dco_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_slow iref_dac_slow iref_dac_slow load_dac_slow vdd_slow sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_slow iref_dac_slow gate_dac_slow 0 sky130_fd_pr__res_high_po_0p35 l=1000
xswitch_dac_slow gate_dac_slow fast_slow iref_dac_slow 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_dac_slow vdd_slow gate_dac_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_slow vdd_slow gate_dac_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_slow vdd_slow iref_dco_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_slow vdd_slow iref_dco_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* the core's fast pin, about 10 um of 0.15 um gate, and the route to it
xfast_load_slow 0 fast_slow 0 0 sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 ad=0 as=0 pd=0 ps=0
cw_fast_slow fast_slow 0 30f

* Supply ramp of 10 us, with en tied high
vsupply_ramp source_ramp 0 pwl(0 0 10u {vdd})
rsupply_ramp source_ramp series_ramp 0.5
lsupply_ramp series_ramp vdd_ramp 1n
ven_ramp en_source_ramp 0 pwl(0 0 10u {vdd})
ren_ramp en_source_ramp en_ramp 50
vfast_ramp fast_source_ramp 0 pwl(0 0 10u {vdd} {t_ramp_open} {vdd} {t_ramp_open + 100p} 0)
rfast_ramp fast_source_ramp fast_logic_ramp 50
xfast_buffer_ramp fast_logic_ramp 0 0 vdd_ramp vdd_ramp fast_ramp sky130_fd_sc_hd__buf_2
vmeas_dco_ramp vdd_ramp load_dco_ramp 0
vmeas_dac_ramp vdd_ramp load_dac_ramp 0
xbias_ramp en_ramp fast_ramp iref_dco_ramp iref_dac_ramp vdd_ramp 0 bias
xload_dco_ramp iref_dco_ramp iref_dco_ramp load_dco_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_ramp iref_dac_ramp iref_dac_ramp load_dac_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_ramp iref_dac_ramp gate_dac_ramp 0 sky130_fd_pr__res_high_po_0p35 l=1000
xswitch_dac_ramp gate_dac_ramp fast_ramp iref_dac_ramp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_dac_ramp vdd_ramp gate_dac_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_ramp vdd_ramp gate_dac_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_ramp vdd_ramp iref_dco_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_ramp vdd_ramp iref_dco_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* the core's fast pin, about 10 um of 0.15 um gate, and the route to it
xfast_load_ramp 0 fast_ramp 0 0 sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 ad=0 as=0 pd=0 ps=0
cw_fast_ramp fast_ramp 0 30f

* Fast supply ramp, 100 ns, with en tied high
vsupply_fast source_fast 0 pwl(0 0 100n {vdd})
rsupply_fast source_fast series_fast 0.5
lsupply_fast series_fast vdd_fast 1n
ven_fast en_source_fast 0 pwl(0 0 100n {vdd})
ren_fast en_source_fast en_fast 50
vfast_fast fast_source_fast 0 pwl(0 0 100n {vdd} {t_fast_open} {vdd} {t_fast_open + 100p} 0)
rfast_fast fast_source_fast fast_logic_fast 50
xfast_buffer_fast fast_logic_fast 0 0 vdd_fast vdd_fast fast_fast sky130_fd_sc_hd__buf_2
vmeas_dco_fast vdd_fast load_dco_fast 0
vmeas_dac_fast vdd_fast load_dac_fast 0
xbias_fast en_fast fast_fast iref_dco_fast iref_dac_fast vdd_fast 0 bias
xload_dco_fast iref_dco_fast iref_dco_fast load_dco_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_fast iref_dac_fast iref_dac_fast load_dac_fast vdd_fast sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_fast iref_dac_fast gate_dac_fast 0 sky130_fd_pr__res_high_po_0p35 l=1000
xswitch_dac_fast gate_dac_fast fast_fast iref_dac_fast 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_dac_fast vdd_fast gate_dac_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_fast vdd_fast gate_dac_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_fast vdd_fast iref_dco_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_fast vdd_fast iref_dco_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* the core's fast pin, about 10 um of 0.15 um gate, and the route to it
xfast_load_fast 0 fast_fast 0 0 sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 ad=0 as=0 pd=0 ps=0
cw_fast_fast fast_fast 0 30f

* Enable pulse on a settled supply
vsupply_enable source_enable 0 pwl(0 0 100n {vdd})
rsupply_enable source_enable series_enable 0.5
lsupply_enable series_enable vdd_enable 1n
ven_enable en_source_enable 0 pwl(0 0 20u 0 20.0001u {vdd} 60u {vdd} 60.0001u 0)
ren_enable en_source_enable en_enable 50
vfast_enable fast_source_enable 0 pwl(0 0 100n {vdd} {t_enable_open} {vdd} {t_enable_open + 100p} 0 60u 0 60.0001u {vdd})
rfast_enable fast_source_enable fast_logic_enable 50
xfast_buffer_enable fast_logic_enable 0 0 vdd_enable vdd_enable fast_enable sky130_fd_sc_hd__buf_2
vmeas_dco_enable vdd_enable load_dco_enable 0
vmeas_dac_enable vdd_enable load_dac_enable 0
xbias_enable en_enable fast_enable iref_dco_enable iref_dac_enable vdd_enable 0 bias
xload_dco_enable iref_dco_enable iref_dco_enable load_dco_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_enable iref_dac_enable iref_dac_enable load_dac_enable vdd_enable sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_enable iref_dac_enable gate_dac_enable 0 sky130_fd_pr__res_high_po_0p35 l=1000
xswitch_dac_enable gate_dac_enable fast_enable iref_dac_enable 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_dac_enable vdd_enable gate_dac_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_enable vdd_enable gate_dac_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_enable vdd_enable iref_dco_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_enable vdd_enable iref_dco_enable vdd_enable vdd_enable sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* the core's fast pin, about 10 um of 0.15 um gate, and the route to it
xfast_load_enable 0 fast_enable 0 0 sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 ad=0 as=0 pd=0 ps=0
cw_fast_enable fast_enable 0 30f

* Settled reference, from its operating point
vsupply_held source_held 0 {vdd}
rsupply_held source_held series_held 0.5
lsupply_held series_held vdd_held 1n
ven_held en_source_held 0 {vdd}
ren_held en_source_held en_held 50
vfast_held fast_source_held 0 0
rfast_held fast_source_held fast_logic_held 50
xfast_buffer_held fast_logic_held 0 0 vdd_held vdd_held fast_held sky130_fd_sc_hd__buf_2
vmeas_dco_held vdd_held load_dco_held 0
vmeas_dac_held vdd_held load_dac_held 0
xbias_held en_held fast_held iref_dco_held iref_dac_held vdd_held 0 bias
xload_dco_held iref_dco_held iref_dco_held load_dco_held vdd_held sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dac_held iref_dac_held iref_dac_held load_dac_held vdd_held sky130_fd_pr__pfet_01v8 w=1 l=2 mult=23 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter_dac_held iref_dac_held gate_dac_held 0 sky130_fd_pr__res_high_po_0p35 l=1000
xswitch_dac_held gate_dac_held fast_held iref_dac_held 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_dac_held vdd_held gate_dac_held vdd_held vdd_held sky130_fd_pr__pfet_01v8 w=1 l=2 mult=529 m=529 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_dac_held vdd_held gate_dac_held vdd_held vdd_held sky130_fd_pr__pfet_01v8_lvt w=20 l=20 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgate_fine_held vdd_held iref_dco_held vdd_held vdd_held sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate_quiet_held vdd_held iref_dco_held vdd_held vdd_held sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1 mult=2 m=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* the core's fast pin, about 10 um of 0.15 um gate, and the route to it
xfast_load_held 0 fast_held 0 0 sky130_fd_pr__nfet_01v8 w=10.42 l=0.15 ad=0 as=0 pd=0 ps=0
cw_fast_held fast_held 0 30f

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

* Compare each start with the settled copy at the end of the wait and 8 us later
let wait_slow = 100u + 80n + 3 * 1.024u
let wait_ramp = 10u + 80n + 3 * 1.024u
let wait_fast = 100n + 80n + 3 * 1.024u
let wait_enable = 20u + 48n + 3 * 1.024u
* slow
let from = wait_slow - 50n
let to = wait_slow + 50n
meas tran started_dco_slow_wait avg i(vmeas_dco_slow) from=$&from to=$&to
meas tran held_dco_slow_wait avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_slow_wait = 100 * (started_dco_slow_wait / held_dco_slow_wait - 1)
meas tran started_dac_slow_wait avg i(vmeas_dac_slow) from=$&from to=$&to
meas tran held_dac_slow_wait avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_slow_wait = 100 * (started_dac_slow_wait / held_dac_slow_wait - 1)
let from = wait_slow + 8u - 50n
let to = wait_slow + 8u + 50n
meas tran started_dco_slow_late avg i(vmeas_dco_slow) from=$&from to=$&to
meas tran held_dco_slow_late avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_slow_late = 100 * (started_dco_slow_late / held_dco_slow_late - 1)
meas tran started_dac_slow_late avg i(vmeas_dac_slow) from=$&from to=$&to
meas tran held_dac_slow_late avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_slow_late = 100 * (started_dac_slow_late / held_dac_slow_late - 1)
* ramp
let from = wait_ramp - 50n
let to = wait_ramp + 50n
meas tran started_dco_ramp_wait avg i(vmeas_dco_ramp) from=$&from to=$&to
meas tran held_dco_ramp_wait avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_ramp_wait = 100 * (started_dco_ramp_wait / held_dco_ramp_wait - 1)
meas tran started_dac_ramp_wait avg i(vmeas_dac_ramp) from=$&from to=$&to
meas tran held_dac_ramp_wait avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_ramp_wait = 100 * (started_dac_ramp_wait / held_dac_ramp_wait - 1)
let from = wait_ramp + 8u - 50n
let to = wait_ramp + 8u + 50n
meas tran started_dco_ramp_late avg i(vmeas_dco_ramp) from=$&from to=$&to
meas tran held_dco_ramp_late avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_ramp_late = 100 * (started_dco_ramp_late / held_dco_ramp_late - 1)
meas tran started_dac_ramp_late avg i(vmeas_dac_ramp) from=$&from to=$&to
meas tran held_dac_ramp_late avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_ramp_late = 100 * (started_dac_ramp_late / held_dac_ramp_late - 1)
* fast
let from = wait_fast - 50n
let to = wait_fast + 50n
meas tran started_dco_fast_wait avg i(vmeas_dco_fast) from=$&from to=$&to
meas tran held_dco_fast_wait avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_fast_wait = 100 * (started_dco_fast_wait / held_dco_fast_wait - 1)
meas tran started_dac_fast_wait avg i(vmeas_dac_fast) from=$&from to=$&to
meas tran held_dac_fast_wait avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_fast_wait = 100 * (started_dac_fast_wait / held_dac_fast_wait - 1)
let from = wait_fast + 8u - 50n
let to = wait_fast + 8u + 50n
meas tran started_dco_fast_late avg i(vmeas_dco_fast) from=$&from to=$&to
meas tran held_dco_fast_late avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_fast_late = 100 * (started_dco_fast_late / held_dco_fast_late - 1)
meas tran started_dac_fast_late avg i(vmeas_dac_fast) from=$&from to=$&to
meas tran held_dac_fast_late avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_fast_late = 100 * (started_dac_fast_late / held_dac_fast_late - 1)
* enable
let from = wait_enable - 50n
let to = wait_enable + 50n
meas tran started_dco_enable_wait avg i(vmeas_dco_enable) from=$&from to=$&to
meas tran held_dco_enable_wait avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_enable_wait = 100 * (started_dco_enable_wait / held_dco_enable_wait - 1)
meas tran started_dac_enable_wait avg i(vmeas_dac_enable) from=$&from to=$&to
meas tran held_dac_enable_wait avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_enable_wait = 100 * (started_dac_enable_wait / held_dac_enable_wait - 1)
let from = wait_enable + 8u - 50n
let to = wait_enable + 8u + 50n
meas tran started_dco_enable_late avg i(vmeas_dco_enable) from=$&from to=$&to
meas tran held_dco_enable_late avg i(vmeas_dco_held) from=$&from to=$&to
let settle_dco_enable_late = 100 * (started_dco_enable_late / held_dco_enable_late - 1)
meas tran started_dac_enable_late avg i(vmeas_dac_enable) from=$&from to=$&to
meas tran held_dac_enable_late avg i(vmeas_dac_held) from=$&from to=$&to
let settle_dac_enable_late = 100 * (started_dac_enable_late / held_dac_enable_late - 1)

* Worst of each
let worst_wait = 0
if abs(settle_dco_slow_wait) gt worst_wait
  let worst_wait = abs(settle_dco_slow_wait)
end
if abs(settle_dac_slow_wait) gt worst_wait
  let worst_wait = abs(settle_dac_slow_wait)
end
if abs(settle_dco_ramp_wait) gt worst_wait
  let worst_wait = abs(settle_dco_ramp_wait)
end
if abs(settle_dac_ramp_wait) gt worst_wait
  let worst_wait = abs(settle_dac_ramp_wait)
end
if abs(settle_dco_fast_wait) gt worst_wait
  let worst_wait = abs(settle_dco_fast_wait)
end
if abs(settle_dac_fast_wait) gt worst_wait
  let worst_wait = abs(settle_dac_fast_wait)
end
if abs(settle_dco_enable_wait) gt worst_wait
  let worst_wait = abs(settle_dco_enable_wait)
end
if abs(settle_dac_enable_wait) gt worst_wait
  let worst_wait = abs(settle_dac_enable_wait)
end
let worst_late = 0
if abs(settle_dco_slow_late) gt worst_late
  let worst_late = abs(settle_dco_slow_late)
end
if abs(settle_dac_slow_late) gt worst_late
  let worst_late = abs(settle_dac_slow_late)
end
if abs(settle_dco_ramp_late) gt worst_late
  let worst_late = abs(settle_dco_ramp_late)
end
if abs(settle_dac_ramp_late) gt worst_late
  let worst_late = abs(settle_dac_ramp_late)
end
if abs(settle_dco_fast_late) gt worst_late
  let worst_late = abs(settle_dco_fast_late)
end
if abs(settle_dac_fast_late) gt worst_late
  let worst_late = abs(settle_dac_fast_late)
end
if abs(settle_dco_enable_late) gt worst_late
  let worst_late = abs(settle_dco_enable_late)
end
if abs(settle_dac_enable_late) gt worst_late
  let worst_late = abs(settle_dac_enable_late)
end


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
echo "settle_dco_slow_wait_pct = $&settle_dco_slow_wait"
echo "settle_dac_slow_wait_pct = $&settle_dac_slow_wait"
echo "settle_dco_ramp_wait_pct = $&settle_dco_ramp_wait"
echo "settle_dac_ramp_wait_pct = $&settle_dac_ramp_wait"
echo "settle_dco_fast_wait_pct = $&settle_dco_fast_wait"
echo "settle_dac_fast_wait_pct = $&settle_dac_fast_wait"
echo "settle_dco_enable_wait_pct = $&settle_dco_enable_wait"
echo "settle_dac_enable_wait_pct = $&settle_dac_enable_wait"
echo "settle_dco_slow_late_pct = $&settle_dco_slow_late"
echo "settle_dac_slow_late_pct = $&settle_dac_slow_late"
echo "settle_dco_ramp_late_pct = $&settle_dco_ramp_late"
echo "settle_dac_ramp_late_pct = $&settle_dac_ramp_late"
echo "settle_dco_fast_late_pct = $&settle_dco_fast_late"
echo "settle_dac_fast_late_pct = $&settle_dac_fast_late"
echo "settle_dco_enable_late_pct = $&settle_dco_enable_late"
echo "settle_dac_enable_late_pct = $&settle_dac_enable_late"
echo "settle_wait_pct = $&worst_wait"
echo "settle_late_pct = $&worst_late"
echo "started = $&started"
* CPU seconds of the analyses, for the CI's time table
rusage time
.endc

.end
