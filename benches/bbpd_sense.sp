Phase detector sense, delay and power
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vsup supply 0 {vdd}
Rsup supply supply_r 0.5
Lsup supply_r vdd 1n
Vcells cells 0 {vdd}
Rcells cells cells_r 0.5
Lcells cells_r vcell 1n

* Reference from the pad through 50 ohm, with 200 ps edges and then 100 ps edges
Vref ref_pad 0 pulse(0 {vdd} 2n 200p 200p 7.8n 16n)
Rref ref_pad ref 50

* Feedback from a buf_2, alternating early and late by 1 ns and about 0.4 ns,
* high for a third or a half of the period
Vfb fb_source 0 pwl(0 0 17.05n 0 17.1n {vdd} 25.05n {vdd} 25.1n 0
+ 35.05n 0 35.1n {vdd} 40.35n {vdd} 40.4n 0
+ 49.65n 0 49.7n {vdd} 54.95n {vdd} 55n 0
+ 66.45n 0 66.5n {vdd} 74.45n {vdd} 74.5n 0
+ 81.65n 0 81.7n {vdd} 89.65n {vdd} 89.7n 0
+ 97.05n 0 97.1n {vdd} 102.35n {vdd} 102.4n 0
+ 115.05n 0 115.1n {vdd} 120.35n {vdd} 120.4n 0
+ 130.45n 0 130.5n {vdd} 135.75n {vdd} 135.8n 0)
Xfb_driver fb_source 0 0 vcell vcell fb sky130_fd_sc_hd__buf_2
Cw_fb fb 0 6f

* Device under test
Xdut ref fb early clk_ref vdd 0 bbpd

* Logic loads: the early buffer, the flop that samples it, and clock pins
Cw_early early 0 4f
Xearly_buffer early 0 0 vcell vcell early_logic sky130_fd_sc_hd__buf_2
Xsampler clk_ref early_logic 0 0 vcell vcell logic_q sky130_fd_sc_hd__dfxtp_1
Xclock_pin1 clk_ref 0 0 0 vcell vcell spare1 sky130_fd_sc_hd__dfxtp_1
Xclock_pin2 clk_ref 0 0 0 vcell vcell spare2 sky130_fd_sc_hd__dfxtp_1
Xclock_pin3 clk_ref 0 0 0 vcell vcell spare3 sky130_fd_sc_hd__dfxtp_1
Cclock_tree clk_ref 0 24f
Cw_clk_ref clk_ref 0 10f

.options method=trap klu
.control
set num_threads=1

* Keep results in the constants plot, because each run's plot is destroyed
let source_pulse = @Vref[pulse]
let supply = source_pulse[1]
let vh = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
compose expected values 0 1 0 1 0 1 1 0 0
compose edges values 200p 100p
let cycles = 9
let early_ok = 1
let late_ok = 1
let logic_ok = 1
let delay_max = 0
let clock_max = 0
let power_max = 0
let run = 0

while run < 2
  let edge = edges[run]
  let high = 8n - edge
  compose pulse_values values 0 $&supply 2n $&edge $&edge $&high 16n
  alter @Vref[pulse] = pulse_values
  tran 5p 164n 0 20p
  let edge_ps = edge*1e12
  echo reference edges of $&edge_ps ps

  let k = 0
  while k < cycles
    let fall_index = k + 1
    let ref_fall = -1
    meas tran ref_fall when v(ref)=$&vh fall=$&fall_index
    if ref_fall < 0
      echo error: no falling reference edge in cycle $&k
      quit 1
    end

    * Check early 3 ns after the falling edge
    let check_time = ref_fall + 3n
    meas tran early_level find v(early) at=$&check_time
    let want = expected[k]
    if want > 0.5
      if early_level < hi
        let const.early_ok = 0
        echo cycle $&k: early is $&early_level V, wanted high
      end
    else
      if early_level > lo
        let const.late_ok = 0
        echo cycle $&k: early is $&early_level V, wanted low
      end
    end

    * Check the logic flop after the next rising edge
    let logic_time = ref_fall + 10n
    meas tran logic_level find v(logic_q) at=$&logic_time
    if abs(logic_level - want*supply) > lo
      let const.logic_ok = 0
      echo cycle $&k: the sampling flop holds $&logic_level V
    end

    * Time early from the falling edge where it toggles
    if k > 0
      if want <> expected[k - 1]
        let early_cross = -1
        meas tran early_cross when v(early)=$&vh cross=1 td=$&ref_fall
        if early_cross < ref_fall
          echo error: early did not toggle in cycle $&k
          quit 1
        end
        if early_cross - ref_fall > delay_max
          let const.delay_max = early_cross - ref_fall
        end
      end
    end
    let k = k + 1
  end

  * Time clk_ref and average the supply power over eight whole cycles
  meas tran clock_delay trig v(ref) val=$&vh rise=2 targ v(clk_ref) val=$&vh rise=2
  meas tran first_edge when v(ref)=$&vh rise=2
  meas tran last_edge when v(ref)=$&vh rise=10
  meas tran supply_current avg i(Vsup) from=$&first_edge to=$&last_edge
  if clock_delay > clock_max
    let const.clock_max = clock_delay
  end
  if -supply_current*supply > power_max
    let const.power_max = -supply_current*supply
  end
  destroy all
  let run = run + 1
end

let delay_ps = delay_max*1e12
let clock_ps = clock_max*1e12
let power_mw = power_max*1000
echo early_sense_ok = $&early_ok
echo late_sense_ok = $&late_ok
echo logic_capture_ok = $&logic_ok
echo clk_to_early_ps = $&delay_ps
echo clk_ref_delay_ps = $&clock_ps
echo power_mw = $&power_mw
* CPU seconds of the analyses, for the CI's time table
rusage time
.endc
.end
