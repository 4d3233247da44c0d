# Routed timing at one corner

set corner $::env(BQ_TIMING_CORNER)
set figures_file $::env(REPORTS_DIR)/7_timing_$corner.txt
set paths_file $::env(REPORTS_DIR)/7_paths_$corner.rpt
file delete -force $figures_file

proc ps_of { value } {
  return [expr { $value * [sta::unit_scale time] / 1e-12 }]
}

proc load_count { name } {
  set block [ord::get_db_block]
  set name [string map {\\ ""} $name]
  set slash [string last / $name]
  if { $slash < 0 } {
    set term [$block findBTerm $name]
  } else {
    set instance [$block findInst [string range $name 0 [expr { $slash - 1 }]]]
    set term "NULL"
    if { $instance ne "NULL" } {
      set term [$instance findITerm [string range $name [expr { $slash + 1 }] end]]
    }
  }
  if { $term eq "NULL" } {
    error "no driver named $name"
  }
  set net [$term getNet]
  if { $net eq "NULL" } {
    return 0
  }
  return [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] - 1 }]
}

# Load this corner's libraries alone, as sign-off does
source $::env(PLATFORM_TCL)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/5_route.odb

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/7_$corner.spef
write_spef $spef
read_spef $spef

# Read the constraints on the extracted tree, so port budgets take the registers' routed clock
# arrival, then the wires again, because loads that the constraints set after a timing update
# are timed wrongly until then
set ::clock_tree_built 1
read_sdc $::env(BQ_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $spef

set lines [list "corner = $corner"]

# Loaded nets that the extraction left out. Dummy clock loads and unused input ports drive
# nothing and carry no parasitics, so drivers without loads are not counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if { ![regexp {Found \d+ unannotated drivers} $annotation] } {
  error "unexpected parasitic annotation report: $annotation"
}
set unannotated 0
foreach line [split $annotation "\n"] {
  if { [regexp {^ (\S+)$} $line -> name] && [load_count $name] > 0 } {
    incr unannotated
  }
}
lappend lines "unannotated_drivers = $unannotated"

# Worst slack at each capturing clock, setup and recovery, then hold and removal
foreach {delay label} {max setup min hold} {
  set worst [dict create]
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] {
    set clock [get_property $path endpoint_clock]
    set name [expr { $clock eq "" ? "none" : [get_name $clock] }]
    set slack [get_property $path slack]
    if { ![dict exists $worst $name] || $slack < [lindex [dict get $worst $name] 0] } {
      dict set worst $name [list $slack [get_full_name [get_property $path endpoint]]]
    }
  }
  if { [dict size $worst] == 0 } {
    error "no $label paths at $corner"
  }
  dict for {name found} $worst {
    lappend lines "${label}_slack_${name}_ps = [format %.3f [ps_of [lindex $found 0]]]"
    lappend lines "${label}_endpoint_$name = [lindex $found 1]"
  }
}

# Clock periods as the timer holds them, once timing has generated clk_word
foreach clock [all_clocks] {
  set name [get_name $clock]
  lappend lines "period_${name}_ps = [format %.3f [ps_of [get_property $clock period]]]"
}

# Derate as applied: arrival steps across one buffer and its output net, against the arc
# delays before derating. A buffer keeps rise and fall apart, and the net with the longest
# wire delay keeps the ratio clear of the report's rounding.
set arc_cell ""
set load_delay 0.0
foreach cell [get_cells -filter "ref_name =~ BUFx*"] {
  set cell_name [get_full_name $cell]
  if { [string match clk* $cell_name] } {
    continue
  }
  set cell_output [get_pins -of_objects $cell -filter "direction == output"]
  foreach pin [get_pins -of_objects [get_nets -of_objects $cell_output] -filter "direction == input"] {
    set delay [get_property [get_timing_edges -from $cell_output -to $pin] delay_max_rise]
    if { [string is double -strict $delay] && $delay > $load_delay } {
      set arc_cell $cell_name
      set input [get_pins -of_objects $cell -filter "direction == input"]
      set output $cell_output
      set load $pin
      set load_delay $delay
    }
  }
}
if { $arc_cell eq "" || [ps_of $load_delay] < 0.1 } {
  error "no buffer with a wire delay to measure the derate"
}
lappend lines "derate_arc = $arc_cell"
foreach {side rise_fall} {max rise max fall min rise min fall} {
  set label [expr { $side eq "max" ? "late" : "early" }]
  set cell_raw [get_property [get_timing_edges -from $input -to $output] delay_${side}_$rise_fall]
  set net_raw [get_property [get_timing_edges -from $output -to $load] delay_${side}_$rise_fall]
  set at_input [get_property $input arrival_${side}_$rise_fall]
  set at_output [get_property $output arrival_${side}_$rise_fall]
  set at_load [get_property $load arrival_${side}_$rise_fall]
  lappend lines "derate_cell_${label}_$rise_fall = [format %.5f [expr { ($at_output - $at_input) / $cell_raw }]]"
  lappend lines "derate_net_${label}_$rise_fall = [format %.5f [expr { ($at_load - $at_output) / $net_raw }]]"
}

# Register clock pins of each clock, and those not driven by a tree buffer
foreach clock [all_clocks] {
  set name [get_name $clock]
  set sinks [all_registers -clock $name -clock_pins]
  set bare 0
  foreach sink $sinks {
    set driver [get_pins -of_objects [get_nets -of_objects $sink] -filter "direction == output"]
    if { [llength $driver] != 1 || ![string match clkbuf_* [get_full_name [get_cells -of_objects $driver]]] } {
      incr bare
    }
  }
  lappend lines "sinks_$name = [llength $sinks]"
  lappend lines "sinks_off_tree_$name = $bare"
}

# Paths for the reader
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 > $paths_file
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 >> $paths_file

# Figures last, so a partial run leaves none
lappend lines "end = 1"
set stream [open $figures_file w]
puts $stream [join $lines "\n"]
close $stream
