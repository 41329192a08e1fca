# ------------------------------------------------------------------------------
# muthra/block_report.tcl   timing, power and area of a routed block
# ------------------------------------------------------------------------------

set results $::env(MUTHRA_RESULTS)
read_db $results/6_final.odb

define_corners typ slow fast
foreach corner {typ slow fast} {
  set names($corner) {}
  foreach lib $::env(MUTHRA_LIBS_[string toupper $corner]) {
    read_liberty -corner $corner $lib
    set handle [open $lib]
    set head [read $handle 4096]
    close $handle
    if { ![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $head -> name] } {
      error "$lib: no library name"
    }
    lappend names($corner) $name
  }
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# OpenSTA takes a cell that one corner's files lack from another corner, so
# every master with signal pins must be in each corner's own files
set block [ord::get_db_block]
foreach master [lsort -unique [lmap inst [$block getInsts] { [$inst getMaster] getName }]] {
  set signal 0
  foreach mterm [[[ord::get_db] findMaster $master] getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      set signal 1
    }
  }
  if { !$signal } {
    continue
  }
  foreach corner {typ slow fast} {
    set found 0
    foreach name $names($corner) {
      if { [llength [get_lib_cells -quiet $name/$master]] > 0 } {
        set found 1
      }
    }
    if { !$found } {
      error "no Liberty cell $master among the $corner files $names($corner)"
    }
  }
}

# worst register-to-register setup path at each corner
foreach corner {typ slow} {
  set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -path_delay max -corner $corner -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    error "no register-to-register path at $corner"
  }
  set path [lindex $paths 0]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  puts "path $corner [get_property $path slack] $arrival\
    [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]"
  report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -path_delay max -corner $corner -format full_clock_expanded -fields {slew cap input_pins} \
    -digits 4
}

# worst setup and hold slack over every path and corner
puts "slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"

# pin load of the nets that the clock buffers drive, the wire load being in
# the SPEF; report_power gives the clock port's own net no switching power
set scene [sta::find_scene typ]
puts "clock [get_property [get_clocks core_clock] period]"
foreach net [get_nets clknet_*] {
  puts "clocknet [get_full_name $net] [expr { [$net pin_capacitance $scene max] * 1e12 }]"
}

puts "power begin"
report_power -corner typ -digits 6
puts "power end"

set dbu [$block getDbUnitsPerMicron]

# outline of every instance but fill, for the area and the router's violation boxes
foreach inst [$block getInsts] {
  if { [[$inst getMaster] isFiller] } {
    continue
  }
  set box [$inst getBBox]
  puts "outline [$inst getName] [[$inst getMaster] getName] [expr { [$box xMin] / double($dbu) }]\
    [expr { [$box yMin] / double($dbu) }] [expr { [$box xMax] / double($dbu) }] [expr { [$box yMax] / double($dbu) }]"
}

puts "area begin"
report_design_area
puts "area end"
puts "report end"
