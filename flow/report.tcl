set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set libraries $::env(FLOW_PLATFORM)/lib

proc read_text {path} {
  if {![file exists $path]} { error "$path is missing" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# routed block at both corners
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] != 1} { error "expected one clock, found [llength [all_clocks]]" }

# slack
set worst ""
foreach corner {slow fast} {
  foreach {check side} {setup -max hold -min} {
    set slack [worst_slack $side -corner $corner]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      error "no $check slack at the $corner corner: $slack"
    }
    puts [format "%s %s slack %.3f ns" $corner $check $slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
}

# violations
# OpenSTA's fanout count crashes in a session that has reported no limit check yet
report_check_types -max_slew -max_capacitance -max_fanout -violators
set found [dict create]
if {![regexp {"detailedroute__route__drc_errors": ([0-9]+)} [read_text $::env(FLOW_LOGS)/5_2_route.json] -> routing]} {
  error "the router's metrics hold no violation count"
}
dict set found routing $routing
dict set found layout [llength [regexp -all -inline -line {^\s*<item>} [read_text $reports/6_drc.lyrdb]]]
dict set found antenna [check_antennas]
dict set found max_slew [sta::max_slew_violation_count]
dict set found max_capacitance [sta::max_capacitance_violation_count]
dict set found max_fanout [sta::max_fanout_violation_count]
set violations 0
dict for {kind count} $found {
  puts "$kind violations $count"
  incr violations $count
}

puts "violations = $violations"
puts [format "slack_ns = %.3f" $worst]
