gc_logic co-simulation demo

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/cosim/gc_logic_cosim.spice

.param vdd=1.8
.param t_ref=16n
.temp 27
.options method=trap

* Supply through the package. The ground rail is the reference of the
* bridges, so it is tied to node 0.
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_package 0.5
Lsupply vdd_package vdd 1n
Cdecouple vdd vss 100p
Vground vss 0 0

* Reference clock through a kit buffer, first rising edge at 2 ns
Vref ref_source 0 pulse(0 {vdd} 1.9n 100p 100p {t_ref/2-100p} {t_ref})
Rref ref_source ref_in 50
Xref_buffer ref_in vss vss vdd vdd clk_ref sky130_fd_sc_hd__buf_2
Cw_clk_ref clk_ref vss 5f

* Decisions change on falling edges, three cycles each way
Vearly early_source 0 pulse(0 {vdd} {6*t_ref+10n-50p} 100p 100p {3*t_ref-100p} {6*t_ref})
Rearly early_source early_in 50
Xearly_buffer early_in vss vss vdd vdd early sky130_fd_sc_hd__buf_2
Cw_early early vss 5f

* Controls: reset pulsed low after time zero and released at 1 ns. The
* wrapper's read of CONTROL and its bus writes land the preset on the
* fourteenth clk_ref edge after that, at 210 ns, and preset_load is held until
* 240 ns.
Vrst rst_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.1n {vdd})
Rrst rst_source rst_n 50
Ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_source en 50
Vpreset preset_source 0 pwl(0 0 1n 0 1.1n {vdd} 240n {vdd} 240.1n 0)
Rpreset preset_source preset_load 50

* Static inputs: ndiv 19, preset band 20, fine 104, integral 104.0, gear Kp = 16
Xlogic clk_ref rst_n en early vss
+ vdd vdd vss vss vdd
+ preset_load
+ vss vss vdd vss vdd vss
+ vss vss vss vdd vss vdd vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss vdd vdd vss
+ vss vss vss
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop_w0 prop_w1 prop_w2 prop_w3 prop_up msel s0 s1 locked cal_fail range_limit fast_charge
+ vdd vss gc_logic_xs

* Next-stage loads, an inverter input and about 25 um of route each
Xload_band0 band0 vss vss vdd vdd load_band0 sky130_fd_sc_hd__inv_1
Xload_band1 band1 vss vss vdd vdd load_band1 sky130_fd_sc_hd__inv_1
Xload_band2 band2 vss vss vdd vdd load_band2 sky130_fd_sc_hd__inv_1
Xload_band3 band3 vss vss vdd vdd load_band3 sky130_fd_sc_hd__inv_1
Xload_band4 band4 vss vss vdd vdd load_band4 sky130_fd_sc_hd__inv_1
Xload_band5 band5 vss vss vdd vdd load_band5 sky130_fd_sc_hd__inv_1
Xload_fine0 fine0 vss vss vdd vdd load_fine0 sky130_fd_sc_hd__inv_1
Xload_fine1 fine1 vss vss vdd vdd load_fine1 sky130_fd_sc_hd__inv_1
Xload_fine2 fine2 vss vss vdd vdd load_fine2 sky130_fd_sc_hd__inv_1
Xload_fine3 fine3 vss vss vdd vdd load_fine3 sky130_fd_sc_hd__inv_1
Xload_fine4 fine4 vss vss vdd vdd load_fine4 sky130_fd_sc_hd__inv_1
Xload_fine5 fine5 vss vss vdd vdd load_fine5 sky130_fd_sc_hd__inv_1
Xload_fine6 fine6 vss vss vdd vdd load_fine6 sky130_fd_sc_hd__inv_1
Xload_fine7 fine7 vss vss vdd vdd load_fine7 sky130_fd_sc_hd__inv_1
Xload_prop_w0 prop_w0 vss vss vdd vdd load_prop_w0 sky130_fd_sc_hd__inv_1
Xload_prop_w1 prop_w1 vss vss vdd vdd load_prop_w1 sky130_fd_sc_hd__inv_1
Xload_prop_w2 prop_w2 vss vss vdd vdd load_prop_w2 sky130_fd_sc_hd__inv_1
Xload_prop_w3 prop_w3 vss vss vdd vdd load_prop_w3 sky130_fd_sc_hd__inv_1
Xload_prop_up prop_up vss vss vdd vdd load_prop_up sky130_fd_sc_hd__inv_1
Xload_msel msel vss vss vdd vdd load_msel sky130_fd_sc_hd__inv_1
Xload_s0 s0 vss vss vdd vdd load_s0 sky130_fd_sc_hd__inv_1
Xload_s1 s1 vss vss vdd vdd load_s1 sky130_fd_sc_hd__inv_1
Xload_locked locked vss vss vdd vdd load_locked sky130_fd_sc_hd__inv_1
Xload_cal_fail cal_fail vss vss vdd vdd load_cal_fail sky130_fd_sc_hd__inv_1
Xload_range_limit range_limit vss vss vdd vdd load_range_limit sky130_fd_sc_hd__inv_1

* Wire loads at 0.2 fF/um
Cw_band0 band0 vss 5f
Cw_band1 band1 vss 5f
Cw_band2 band2 vss 5f
Cw_band3 band3 vss 5f
Cw_band4 band4 vss 5f
Cw_band5 band5 vss 5f
Cw_fine0 fine0 vss 5f
Cw_fine1 fine1 vss 5f
Cw_fine2 fine2 vss 5f
Cw_fine3 fine3 vss 5f
Cw_fine4 fine4 vss 5f
Cw_fine5 fine5 vss 5f
Cw_fine6 fine6 vss 5f
Cw_fine7 fine7 vss 5f
Cw_prop_w0 prop_w0 vss 5f
Cw_prop_w1 prop_w1 vss 5f
Cw_prop_w2 prop_w2 vss 5f
Cw_prop_w3 prop_w3 vss 5f
Cw_prop_up prop_up vss 5f
Cw_msel msel vss 5f
Cw_s0 s0 vss 5f
Cw_s1 s1 vss 5f
Cw_locked locked vss 5f
Cw_cal_fail cal_fail vss 5f
Cw_range_limit range_limit vss 5f

.control
set num_threads=1
tran 10p 440n 0 20p
rusage trantime
let threshold = v(vdd_source)[0] / 2

* Fine code in LSB
let fine_code = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7)) / (2 * threshold)

* Tabulate each edge: early just before it, prop_up and fine 6 ns after it
echo "edge  time_ns  early  prop_up  fine"
let edge = 12
let prop_mismatches = 0
let prop_late_mismatches = 0
let early_previous = 0
while edge < 27
  let t_edge = 2n + edge * 16n
  let t_before = t_edge - 1n
  let t_after = t_edge + 6n
  meas tran early_now find v(early) at=$&t_before
  meas tran prop_now find v(prop_up) at=$&t_after
  meas tran fine_now find fine_code at=$&t_after
  let early_bit = early_now gt threshold
  let prop_bit = prop_now gt threshold
  let fine_value = floor(fine_now + 0.5)
  let t_edge_ns = t_edge * 1e9
  echo "$&edge  $&t_edge_ns  $&early_bit  $&prop_bit  $&fine_value"
  if edge > 12
    if prop_bit eq early_bit
      let prop_mismatches = prop_mismatches + 1
    end
    if prop_bit eq early_previous
      let prop_late_mismatches = prop_late_mismatches + 1
    end
  end
  let early_previous = early_bit
  let edge = edge + 1
end

* Time from the sampling edge to the outputs, at the first rise of early
* after the preset
meas tran t_early when v(early)=$&threshold rise=2
meas tran t_clock when v(clk_ref)=$&threshold rise=1 from=$&t_early
meas tran t_prop when v(prop_up)=$&threshold fall=1 from=$&t_early
meas tran t_fine when v(fine5)=$&threshold fall=1 from=$&t_early
let clock_to_prop_up_ps = (t_prop - t_clock) * 1e12
let clock_to_fine_ps = (t_fine - t_clock) * 1e12
let prop_up_latency_edges = floor((t_prop - t_early) / 16n) + 1
echo "prop_up_mismatches = $&prop_mismatches"
echo "prop_up_mismatches_if_two_cycles = $&prop_late_mismatches"
echo "prop_up_latency_edges = $&prop_up_latency_edges"
echo "clock_to_prop_up_ps = $&clock_to_prop_up_ps"
echo "clock_to_fine_ps = $&clock_to_fine_ps"
.endc

.end
