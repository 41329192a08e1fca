# ------------------------------------------------------------------------------
# keep_muthra.tcl   mark every muthra instance dont_touch
# ------------------------------------------------------------------------------

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match muthra_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept == 0 } {
  error "no muthra instance in the block"
}
puts "muthra instances kept: $kept"
