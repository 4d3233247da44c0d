# Constraints check before placement

set report_file $::env(REPORTS_DIR)/2_5_constraints.txt
file delete -force $report_file

proc ps_of { value } {
  return [expr { $value * [sta::unit_scale time] / 1e-12 }]
}

# Load the slow libraries, the floorplan and the constraints
source $::env(PLATFORM_TCL)
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/2_floorplan.odb
read_sdc $::env(BQ_SDC_FILE)

# Update the timing, which also generates clk_word
set paths [find_timing_paths -path_delay max -group_path_count 1]

set lines [list "corner = slow"]
foreach clock [all_clocks] {
  lappend lines "period_[get_name $clock]_ps = [format %.3f [ps_of [get_property $clock period]]]"
}

# Derate as applied on the first timed buffer: arrival step across it against its arc delay
set arc_cell ""
foreach cell [get_cells -filter "ref_name =~ BUFx*"] {
  set input [get_pins -of_objects $cell -filter "direction == input"]
  set output [get_pins -of_objects $cell -filter "direction == output"]
  set arrival [get_property $input arrival_max_rise]
  set delay [get_property [get_timing_edges -from $input -to $output] delay_max_rise]
  if { [string is double -strict $arrival] && [string is double -strict $delay] && [ps_of $delay] > 1.0 } {
    set arc_cell [get_full_name $cell]
    break
  }
}
if { $arc_cell eq "" } {
  error "no timed buffer to measure the derate on"
}
lappend lines "derate_arc = $arc_cell"
set reversed 0
foreach {side rise_fall} {max rise max fall min rise min fall} {
  set label [expr { $side eq "max" ? "late" : "early" }]
  set raw [get_property [get_timing_edges -from $input -to $output] delay_${side}_$rise_fall]
  set step [expr { [get_property $output arrival_${side}_$rise_fall] - [get_property $input arrival_${side}_$rise_fall] }]
  set ratio [expr { $step / $raw }]
  lappend lines "derate_cell_${label}_$rise_fall = [format %.5f $ratio]"
  if { ($label eq "late" && $ratio < 1.0) || ($label eq "early" && $ratio > 1.0) } {
    set reversed 1
  }
}
lappend lines "derate_reversed = $reversed"
lappend lines "end = 1"
set stream [open $report_file w]
puts $stream [join $lines "\n"]
close $stream

# Stop before placement on a derate that works backwards, which makes every slack look better
# than it is: a slip in the constraints that no routed result can mend
if { $reversed } {
  error "the timer applies a late derate below 1 or an early derate above 1"
}
