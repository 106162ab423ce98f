# OpenSTA worst slack of one netlist from `obtick synth` (sta -exit sta.tcl).
#
# Environment: OBT_LIBS (Liberty files, space separated), OBT_NETLIST, OBT_TOP,
# OBT_CLOCK (clock port), OBT_PERIOD (ns).
# Constraints, identical for every netlist:
#  - clock `clk` on OBT_CLOCK with period OBT_PERIOD;
#  - every register output whose fanout reaches a register clock pin gets a
#    generated clock `-divide_by 2` whose source is that register's clock pin
#    (ripple stages, toggle flops and 2/3-cell outputs clocking the next
#    stage; divide by 2 is the fastest any of them runs);
#  - other inputs and all outputs: 0 ns delay to `clk`, 0.1 ns input
#    transition, 5 fF output load.
foreach lib $env(OBT_LIBS) { read_liberty $lib }
read_verilog $env(OBT_NETLIST)
link_design $env(OBT_TOP)

set clkport [get_ports $env(OBT_CLOCK)]
create_clock -name clk -period $env(OBT_PERIOD) $clkport

set clkpins {}
foreach p [all_registers -clock_pins] { dict set clkpins [get_full_name $p] 1 }
# Register instance -> its clock pin.
set regclk {}
foreach p [all_registers -clock_pins] {
    dict set regclk [get_full_name [get_cells -of_objects $p]] $p
}
set ngen 0
foreach q [all_registers -output_pins] {
    set inst [get_full_name [get_cells -of_objects $q]]
    if {![dict exists $regclk $inst]} { continue }
    set hit 0
    foreach f [get_fanout -from $q -flat -pin_levels 6 -trace_arcs timing] {
        if {[dict exists $clkpins [get_full_name $f]]} { set hit 1; break }
    }
    if {$hit} {
        incr ngen
        create_generated_clock -name gclk$ngen -divide_by 2 \
            -source [dict get $regclk $inst] $q
    }
}
puts "obtick: generated clocks $ngen"

set ins {}
foreach p [all_inputs] { if {[get_full_name $p] ne [get_full_name $clkport]} { lappend ins $p } }
if {[llength $ins]} {
    set_input_delay 0 -clock clk $ins
    set_input_transition 0.1 $ins
}
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_propagated_clock [all_clocks]

puts "obtick: worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "obtick: worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -digits 3 -fields {slew cap}
report_check_types -min_pulse_width -min_period -digits 3
