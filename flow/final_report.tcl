# Figures of the routed logic

set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

# Write the worst slack of each corner, derated and extracted
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $figures [format "%s_slack_%s_ns %.4f" $check $corner $slack]
  }
}

# Count the cells that carry logic, leaving out taps and fill
set physical [find_physical_only_masters]
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ni $physical} {
    incr cells
  }
}
puts $figures "cell_count $cells"

# Write the core area
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts $figures [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]

# Write the power at the typical corner
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
puts $figures [format "power_typical_mw %.4f" [expr {$power * 1e3}]]

close $figures
