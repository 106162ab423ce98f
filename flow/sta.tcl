# obtick flow sign-off STA (OpenSTA `sta`) of the routed block at one corner.
# Environment: OBT_LIBS (kit + obtick Liberty of the corner), OBT_NETLIST, OBT_TOP, OBT_SDC,
# OBT_SPEF, OBT_INSTS (obtick instances of the plan), OBT_CLOCK_PINS (their clock inputs),
# OBT_GEN_CLOCKS, OBT_OUT (result file).
# Result lines: wns_setup/wns_hold/tns_setup/tns_hold <ns>, CLOCKS <n>, PROBLEM <text>,
# UNCONSTRAINED <pin>, PIN <pin> (each obtick pin checked), and last OBTICK_PINS <n> (their count:
# a file without it was cut short).  Every obtick pin must be either on a clock (clock input,
# divided clock output that launches timed paths) or on a constrained data path.
foreach lib $::env(OBT_LIBS) { read_liberty $lib }
read_verilog $::env(OBT_NETLIST)
link_design $::env(OBT_TOP)
read_sdc $::env(OBT_SDC)
read_spef $::env(OBT_SPEF)
set_propagated_clock [all_clocks]

set out [open $::env(OBT_OUT) w]
proc problem {text} { global out; puts $out "PROBLEM $text"; puts "PROBLEM $text" }

check_setup -verbose
report_clock_properties
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts $out "CLOCKS [llength [all_clocks]]"
puts $out "wns_setup [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $out "wns_hold [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts $out "tns_setup [format %.4f [expr {[sta::total_negative_slack_cmd max] * 1e9}]]"
puts $out "tns_hold [format %.4f [expr {[sta::total_negative_slack_cmd min] * 1e9}]]"

foreach g $::env(OBT_GEN_CLOCKS) {
  if {[llength [get_clocks -quiet $g]] == 0} { problem "generated clock $g is not defined" }
}

proc constrained {args} {
  foreach mode {max min} {
    set paths [find_timing_paths {*}$args -path_delay $mode]
    set ok 0
    foreach p $paths {
      set s [get_property $p slack]
      if {[string is double -strict $s] && abs($s) < 1e6} { set ok 1 }
    }
    if {!$ok} { return 0 }
  }
  return 1
}

foreach name $::env(OBT_CLOCK_PINS) {
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 0} { problem "clock pin $name missing"; continue }
  if {[llength [get_property $pin clocks]] == 0} { problem "no clock reaches $name" }
}

set n_pins 0
foreach name $::env(OBT_INSTS) {
  set inst [get_cells -quiet $name]
  if {[llength $inst] == 0} { problem "obtick instance $name missing from the netlist"; continue }
  set ref [get_property $inst ref_name]
  if {![string match obt_* $ref]} { problem "instance $name is $ref"; continue }
  foreach pin [get_pins -of_objects $inst] {
    set pname [get_full_name $pin]
    set dir [get_property $pin direction]
    if {$dir ne "input" && $dir ne "output"} { continue }   ;# internal (ff state) pins
    set clks [get_property $pin clocks]
    incr n_pins
    puts $out "PIN $pname"
    if {[llength $clks] > 0} {
      # on a clock: each of its clocks must launch or capture at least one constrained path
      foreach c $clks {
        if {![constrained -from $c] && ![constrained -to $c]} {
          puts $out "UNCONSTRAINED $pname (clock [get_name $c] times no path)"
        }
      }
    } elseif {$dir eq "input"} {
      if {![constrained -to $pin]} { puts $out "UNCONSTRAINED $pname" }
    } else {
      if {![constrained -through $pin]} { puts $out "UNCONSTRAINED $pname" }
    }
  }
}
puts $out "OBTICK_PINS $n_pins"
close $out
