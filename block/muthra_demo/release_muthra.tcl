# ------------------------------------------------------------------------------
# release_muthra.tcl   lift dont_touch before the supply pins are connected
# ------------------------------------------------------------------------------

# global_connect skips a dont_touch instance (ODB-0383), which would leave
# the cell's VDD and VSS pins off the supply nets
set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match muthra_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "muthra instances released: $released"
