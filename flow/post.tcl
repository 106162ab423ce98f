# obtick flow, after ORFS: list the obtick instances, their signal pins (connected, routed) and
# supply pins (global net), and
# write the CDL of the routed block WITH fill cells (kit LVS needs them).
# Environment: OBT_ODB, OBT_MASTERS (kit + obtick CDL), OBT_CDL (out), OBT_REPORT (out).
read_db $::env(OBT_ODB)
set block [ord::get_db_block]
set f [open $::env(OBT_REPORT) w]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![string match obt_* [$master getName]]} { continue }
  puts $f "INST [$inst getName] [$master getName] [$inst getPlacementStatus]"
  foreach it [$inst getITerms] {
    set sig [[$it getMTerm] getSigType]
    set net [$it getNet]
    if {$sig eq "POWER" || $sig eq "GROUND"} {
      puts $f "PWR [$inst getName] [[$it getMTerm] getName] [expr {$net eq "NULL" ? "-" : [$net getName]}]"
      continue
    }
    if {$net eq "NULL"} {
      puts $f "PIN [$inst getName] [[$it getMTerm] getName] - 0 0"
      continue
    }
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    set wired [expr {[$net getWire] ne "NULL" ? 1 : 0}]
    puts $f "PIN [$inst getName] [[$it getMTerm] getName] [$net getName] $terms $wired"
  }
}
close $f
write_cdl -include_fillers -masters $::env(OBT_MASTERS) $::env(OBT_CDL)
