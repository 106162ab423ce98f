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
#  - other inputs: 0 ns delay to `clk`, 0.1 ns transition;
#  - each output: 0 ns delay to the clock(s) of the registers that launch it
#    (its own clock domain: a divided clock output is timed in its divided
#    domain, not against the master), to `clk` if only inputs reach it;
#    5 fF load.
# Prints `obtick: endpoints timed N of M` (register data pins and outputs that end a timed path)
# and an `obtick: untimed endpoint` line for each one that does not.
# With OBT_SLACK_BELOW set, also lists every path whose slack is below it,
# clock paths expanded (the driver reads which obtick instances are on them).
foreach lib $env(OBT_LIBS) { read_liberty $lib }
read_verilog $env(OBT_NETLIST)
link_design $env(OBT_TOP)

set clkport [get_ports $env(OBT_CLOCK)]
create_clock -name clk -period $env(OBT_PERIOD) $clkport

# Register clock pins, and register output pins by instance.
set clkpins {}
foreach p [all_registers -clock_pins] { dict set clkpins [get_full_name $p] $p }
set regouts {}
foreach p [all_registers -output_pins] { dict lappend regouts [get_full_name [get_cells -of_objects $p]] $p }

# Register clock pins reached from a net through combinational cells.
proc clock_loads {net depth} {
    global clkpins regouts
    set found {}
    foreach l [get_pins -of_objects $net] {
        if {[get_property $l direction] ne "input"} { continue }
        set name [get_full_name $l]
        if {[dict exists $clkpins $name]} {
            lappend found $l
        } elseif {$depth > 0} {
            set inst [get_cells -of_objects $l]
            if {[dict exists $regouts [get_full_name $inst]]} { continue }
            foreach o [get_pins -of_objects $inst] {
                if {[get_property $o direction] eq "output"} {
                    lappend found {*}[clock_loads [get_nets -of_objects $o] [expr {$depth - 1}]]
                }
            }
        }
    }
    return $found
}

# Breadth first from the clock port: each register output that clocks another
# register becomes a generated clock of the clock at its own clock pin.
set ngen 0
set done {}
set queue [list [list [get_nets $env(OBT_CLOCK)] clk]]
while {[llength $queue]} {
    lassign [lindex $queue 0] src master
    set queue [lrange $queue 1 end]
    foreach cp [clock_loads $src 4] {
        set inst [get_full_name [get_cells -of_objects $cp]]
        if {![dict exists $regouts $inst]} { continue }
        foreach q [dict get $regouts $inst] {
            set qn [get_full_name $q]
            if {[dict exists $done $qn] || ![llength [clock_loads [get_nets -of_objects $q] 4]]} { continue }
            dict set done $qn 1
            incr ngen
            create_generated_clock -name gclk$ngen -divide_by 2 -source $cp -master_clock $master $q
            lappend queue [list [get_nets -of_objects $q] gclk$ngen]
        }
    }
}
# Register instance -> the clock at its clock pin (found by the same walk).
set regclock {}
set queue [list [list [get_nets $env(OBT_CLOCK)] clk]]
foreach c [all_clocks] {
    if {[get_name $c] ne "clk"} {
        foreach src [get_property $c sources] {
            lappend queue [list [get_nets -of_objects $src] [get_name $c]]
        }
    }
}
foreach item $queue {
    lassign $item net cname
    foreach cp [clock_loads $net 4] {
        dict set regclock [get_full_name [get_cells -of_objects $cp]] $cname
    }
}
puts "obtick: generated clocks $ngen"

set ins {}
foreach p [all_inputs] { if {[get_full_name $p] ne [get_full_name $clkport]} { lappend ins $p } }
if {[llength $ins]} {
    set_input_delay 0 -clock clk $ins
    set_input_transition 0.1 $ins
}
# Registers driving a net, through combinational cells.
proc launch_regs {net depth} {
    global regouts
    set found {}
    foreach d [get_pins -of_objects $net] {
        if {[get_property $d direction] ne "output"} { continue }
        set inst [get_cells -of_objects $d]
        set iname [get_full_name $inst]
        if {[dict exists $regouts $iname]} {
            lappend found $iname
        } elseif {$depth > 0} {
            foreach i [get_pins -of_objects $inst] {
                if {[get_property $i direction] eq "input"} {
                    lappend found {*}[launch_regs [get_nets -of_objects $i] [expr {$depth - 1}]]
                }
            }
        }
    }
    return $found
}
foreach o [all_outputs] {
    set clks {}
    foreach inst [launch_regs [get_nets [get_full_name $o]] 12] {
        if {[dict exists $regclock $inst]} { dict set clks [dict get $regclock $inst] 1 }
    }
    if {![dict size $clks]} { dict set clks clk 1 }
    foreach c [dict keys $clks] { set_output_delay 0 -clock [get_clocks $c] -add_delay $o }
}
set_load 0.005 [all_outputs]
set_propagated_clock [all_clocks]

puts "obtick: worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "obtick: worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
# Every endpoint (register data pin, output port) must end a timed path, or the worst slack above
# covers less than the design: one line per endpoint without one, then the count (the driver
# reads a slack only when every endpoint was timed).  No endpoint here: an asynchronous set/reset
# pin (OpenSTA leaves recovery/removal checks off, for both netlists alike) and a pin that only
# constants drive (a tie cell: no path to time; listed as `obtick: constant endpoint`).
set async {}
foreach p [all_registers -async_pins] { dict set async [get_full_name $p] 1 }
set inports {}
foreach p [all_inputs] { dict set inports [get_full_name $p] 1 }
# 1 when an input port or a register output drives `net` through at most `depth` combinational cells
proc driven {net depth} {
    global regouts inports
    if {[dict exists $inports [get_full_name $net]]} { return 1 }
    foreach d [get_pins -of_objects $net] {
        if {[get_property $d direction] ne "output"} { continue }
        set inst [get_cells -of_objects $d]
        if {[dict exists $regouts [get_full_name $inst]]} { return 1 }
        if {$depth > 0} {
            foreach i [get_pins -of_objects $inst] {
                if {[get_property $i direction] eq "input" && [driven [get_nets -of_objects $i] [expr {$depth - 1}]]} {
                    return 1
                }
            }
        }
    }
    return 0
}
set n_end 0
set n_timed 0
foreach p [concat [all_registers -data_pins] [all_outputs]] {
    if {[dict exists $async [get_full_name $p]]} { continue }
    set ok 0
    foreach path [find_timing_paths -to $p -path_delay max] {
        set s [get_property $path slack]
        if {[string is double -strict $s] && abs($s) < 1e6} { set ok 1 }
    }
    if {!$ok && ![driven [get_nets -of_objects $p] 12]} {
        puts "obtick: constant endpoint [get_full_name $p]"
        continue
    }
    incr n_end
    if {$ok} { incr n_timed } else { puts "obtick: untimed endpoint [get_full_name $p]" }
}
puts "obtick: endpoints timed $n_timed of $n_end"
report_checks -path_delay max -digits 3 -fields {slew cap}
report_check_types -min_pulse_width -min_period -digits 3
if {[info exists env(OBT_SLACK_BELOW)] && $env(OBT_SLACK_BELOW) ne ""} {
    puts "obtick: paths below $env(OBT_SLACK_BELOW)"
    report_checks -path_delay max -slack_max $env(OBT_SLACK_BELOW) -group_path_count 100000 \
        -endpoint_path_count 1 -format full_clock_expanded -fields {net} -digits 4
}
