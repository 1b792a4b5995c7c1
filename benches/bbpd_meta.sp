Phase detector decision window
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vsup supply 0 {vdd}
Rsup supply supply_r 0.5
Lsup supply_r vdd 1n
Vcells cells 0 {vdd}
Rcells cells cells_r 0.5
Lcells cells_r vcell 1n

* Reference from the pad, 150 ps edges through 50 ohm
* A short first cycle sets the sampler, the decision edge is at 12 ns,
* the retiming edge at 20 ns and the logic samples early at 28 ns.
Vref ref_pad 0 pwl(0 0 0.925n 0 1.075n {vdd} 4.925n {vdd} 5.075n 0
+ 11.925n 0 12.075n {vdd} 19.925n {vdd} 20.075n 0 27.925n 0 28.075n {vdd})
Rref ref_pad ref 50

* Feedback from a buf_2, its source edge moved by the control block
Vfb fb_source 0 pwl(0 0 11.975n 0 12.025n {vdd} 17.275n {vdd} 17.325n 0)
Xfb_driver fb_source 0 0 vcell vcell fb sky130_fd_sc_hd__buf_2
Cw_fb fb 0 6f

* Device under test
Xdut ref fb early clk_ref vdd 0 bbpd

* Logic loads, with the other clock pins as a capacitor to save run time
Cw_early early 0 4f
Xearly_buffer early 0 0 vcell vcell early_logic sky130_fd_sc_hd__buf_2
Xsampler clk_ref early_logic 0 0 vcell vcell logic_q sky130_fd_sc_hd__dfxtp_1
Cclock_pins clk_ref 0 28f
Cw_clk_ref clk_ref 0 10f

.options method=trap klu
.control
set num_threads=1

* Keep loop state in the constants plot, because each run's plot is destroyed
let source_wave = @Vfb[pwl]
let supply = source_wave[5]
let vh = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
compose fractions values 0.5 0.1 0.9
let crossing = vector(3)
let index = 0
let target = 0
let early_lead = 0
let late_lead = 0
let step = 0
let lead_value = 0
let pin_shift = 0
let undecided = 0
let settled_ok = 1
let early_ok = 1
let late_ok = 1
let offset_step = -5
let bracket_early = 0
let bracket_late = 0

* Bisect for the sampler at 50, 10 and 90 % at the retiming edge
while index < 3
  let early_lead = -100p
  let late_lead = 400p
  let steps = 17
  if index > 0
    let early_lead = crossing[0] - 5p
    let late_lead = crossing[0] + 5p
    let steps = 10
  end
  let bracket_early = early_lead
  let bracket_late = late_lead
  let step = 0
  while step < steps
    let lead_value = (early_lead + late_lead)/2
    let rise_start = 11.975n + lead_value
    let rise_end = 12.025n + lead_value
    let fall_start = 17.275n + lead_value
    let fall_end = 17.325n + lead_value
    compose wave values 0 0 $&rise_start 0 $&rise_end $&supply $&fall_start $&supply $&fall_end 0
    alter @Vfb[pwl] = wave
    tran 5p 28.5n 0 5p
    let target = fractions[index]*supply
    let retime_edge = -1
    meas tran retime_edge when v(xdut.clkr)=$&vh fall=2
    if retime_edge < 0
      echo error: no retiming edge
      quit 1
    end
    meas tran level find v(xdut.sample) at=$&retime_edge
    if level > target
      let const.early_lead = lead_value
    else
      let const.late_lead = lead_value
    end
    destroy all
    let step = step + 1
  end
  let crossing[index] = (early_lead + late_lead)/2

  * Fail when the crossing lies outside the starting bracket
  if abs(crossing[index] - bracket_early) < 0.1p
    echo error: the crossing lies at the early end of the bracket
    quit 1
  end
  if abs(crossing[index] - bracket_late) < 0.1p
    echo error: the crossing lies at the late end of the bracket
    quit 1
  end
  let found = crossing[index]*1e12
  let level_found = fractions[index]*supply
  echo sampler at $&level_found V at the retiming edge for fb $&found ps after the reference at the source
  let index = index + 1
end

* Sweep whole picoseconds across the decision point
let centre = floor(crossing[0]*1e12 + 0.5)*1p
while offset_step <= 5
  let lead_value = centre + offset_step*1p
  let rise_start = 11.975n + lead_value
  let rise_end = 12.025n + lead_value
  let fall_start = 17.275n + lead_value
  let fall_end = 17.325n + lead_value
  compose wave values 0 0 $&rise_start 0 $&rise_end $&supply $&fall_start $&supply $&fall_end 0
  alter @Vfb[pwl] = wave
  tran 5p 28.5n 0 5p
  let retime_edge = -1
  let logic_edge = -1
  let ref_edge = -1
  let fb_edge = -1
  meas tran retime_edge when v(xdut.clkr)=$&vh fall=2
  meas tran logic_edge when v(clk_ref)=$&vh rise=3
  meas tran ref_edge when v(ref)=$&vh rise=2
  meas tran fb_edge when v(fb)=$&vh rise=1
  if logic_edge < retime_edge
    echo error: missing retiming or logic edge
    quit 1
  end
  if ref_edge < 0
    echo error: missing reference edge
    quit 1
  end
  if fb_edge < 0
    echo error: missing feedback edge
    quit 1
  end
  let const.pin_shift = fb_edge - ref_edge - lead_value
  meas tran level find v(xdut.sample) at=$&retime_edge
  meas tran early_level find v(early) at=$&logic_edge

  * Count undecided samples and check that early has settled
  if level > lo
    if level < hi
      let const.undecided = undecided + 1
    end
  end
  if early_level > lo
    if early_level < hi
      let const.settled_ok = 0
    end
  end

  * Check the sense on both sides of the decision point
  if lead_value < crossing[2]
    if early_level < hi
      let const.early_ok = 0
    end
  end
  if lead_value > crossing[1]
    if early_level > lo
      let const.late_ok = 0
    end
  end
  let pin_offset = (fb_edge - ref_edge)*1e12
  echo fb $&pin_offset ps after ref at the pins: sampler $&level V at the retiming edge, early $&early_level V at the logic edge
  destroy all
  let offset_step = offset_step + 1
end

* Refer the decision point to the pins
let offset_ps = (crossing[0] + pin_shift)*1e12
let window_ps = (crossing[1] - crossing[2])*1e12

echo offset_ps = $&offset_ps
echo window_ps = $&window_ps
echo undecided_steps = $&undecided
echo early_settled_ok = $&settled_ok
echo early_sense_ok = $&early_ok
echo late_sense_ok = $&late_ok
.endc
.end
