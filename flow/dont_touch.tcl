# obtick flow hook: the obtick cells without a CLK pin (clock receiver and clock buffers, whose
# Liberty function is a buffer) are made dont_touch, so that remove_buffers (timing-driven global
# placement) and the resizer's unbuffer moves cannot delete them.  Sourced as POST_PDN_TCL and
# POST_CTS_TCL (set) and, through dont_touch_release.tcl, as PRE_CTS_TCL (cleared): ODB refuses to
# change any connection of a dont_touch instance, so the PDN's global_connect (VDD/VSS) must come
# before, and clock_tree_synthesis, which reconnects their inputs, must run without it.
# The clocked obtick cells are never dont_touch (CTS reconnects their CLK pins, hold repair may
# buffer their control inputs); their own cell_footprint and DONT_USE_CELLS keep them from swaps.
set flag [expr {[info exists ::obtick_dont_touch_flag] ? $::obtick_dont_touch_flag : 1}]
# Instances made since the PDN (cts.tcl repair_clock_inverters clones a clock inverter next to each of its
# loads) have no supply yet, and ODB skips a dont_touch instance in every later global_connect: connect
# them to VDD/VSS by the PDN's rules before they are marked.
if {$flag} { global_connect }
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[string match obt_* [$master getName]] && [$master findMTerm CLK] eq "NULL"} {
    $inst setDoNotTouch $flag
    incr n
  }
}
puts "obtick: dont_touch=$flag on $n obtick instances without CLK"
unset -nocomplain ::obtick_dont_touch_flag
