# ------------------------------------------------------------------------------
# muthra/block_cells.tcl   list the muthra instances of a routed database
# ------------------------------------------------------------------------------

read_db $::env(MUTHRA_ODB)
set block [ord::get_db_block]
if { $block eq "NULL" } {
  error "no block in $::env(MUTHRA_ODB)"
}

set die [$block getDieArea]
puts "die [$block getDbUnitsPerMicron] [$die xMin] [$die yMin] [$die xMax] [$die yMax]"

set listed 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![string match muthra_* $master] } {
    continue
  }
  set location [$inst getLocation]
  puts "inst [$inst getName] $master [$inst getPlacementStatus] [$inst isDoNotTouch]\
    [lindex $location 0] [lindex $location 1]"
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    set net_name [expr { $net eq "NULL" ? "-" : [$net getName] }]
    puts "pin [$inst getName] [[$iterm getMTerm] getName] [[$iterm getMTerm] getSigType] $net_name"
  }
  incr listed
}
puts "end $listed [llength [$block getInsts]]"
