# ------------------------------------------------------------------------------
# muthra/pin_access.tcl   router access points of every cell pin
# ------------------------------------------------------------------------------

read_db $::env(MUTHRA_ODB)
set block [ord::get_db_block]
if { $block eq "NULL" } {
  error "no block in $::env(MUTHRA_ODB)"
}

# ------------------------------------------------------------------------------
# Masters
# ------------------------------------------------------------------------------

# muthra cells, and the kit's register and buffers beside them
set patterns {muthra_* sg13g2_dfrbpq_1 sg13g2_buf_* sg13g2_clkbuf_*}

set instances {}
foreach inst [$block getInsts] {
  if { ![$inst isPlaced] } {
    continue
  }
  set name [[$inst getMaster] getName]
  foreach pattern $patterns {
    if { [string match $pattern $name] } {
      dict lappend instances $name $inst
      break
    }
  }
}

# ------------------------------------------------------------------------------
# Stored access points
# ------------------------------------------------------------------------------

set cell_points 0
foreach point [$block getAccessPoints] {
  if { [$point getMPin] ne "NULL" } {
    incr cell_points
  }
}
if { $cell_points == 0 } {
  error "$::env(MUTHRA_ODB) holds no cell pin access points (no pin_access or detailed_route run)"
}

# Each pin keeps one access point list per pin access index, but Tcl only sees
# that vector as an opaque pointer. The list is measured by clearing it and
# taking the drop in the block's access point total, so the loaded database is
# changed in memory and never written.
proc point_count { block mpin index } {
  global counted
  set key "$mpin $index"
  if { ![info exists counted($key)] } {
    if { $index < 0 } {
      set counted($key) 0
    } else {
      set before [llength [$block getAccessPoints]]
      $mpin clearPinAccess $index
      set counted($key) [expr { $before - [llength [$block getAccessPoints]] }]
    }
  }
  return $counted($key)
}

# ------------------------------------------------------------------------------
# Preferred point of each pin, and the tracks
# ------------------------------------------------------------------------------

foreach grid [$block getTrackGrids] {
  if { [$grid getNumGridPatternsX] > 0 && [$grid getNumGridPatternsY] > 0 } {
    lassign [$grid getGridPatternX 0] x_origin x_count x_step
    lassign [$grid getGridPatternY 0] y_origin y_count y_step
    puts "track [[$grid getTechLayer] getName] $x_origin $x_step $y_origin $y_step"
  }
}

# read before the counting below clears the lists
foreach name [lsort [dict keys $instances]] {
  foreach inst [dict get $instances $name] {
    lassign [$inst getLocation] inst_x inst_y
    foreach iterm [$inst getITerms] {
      if { [$iterm getSigType] in {POWER GROUND} || [$iterm getNet] eq "NULL" } {
        continue
      }
      foreach point [$iterm getPrefAccessPoints] {
        lassign [$point getPoint] point_x point_y
        puts "prefer $name [[$iterm getMTerm] getName] [$inst getName]\
          [expr { $inst_x + $point_x }] [expr { $inst_y + $point_y }] [[$point getLayer] getName]"
      }
    }
  }
}

# ------------------------------------------------------------------------------
# Points of each pin of each instance
# ------------------------------------------------------------------------------

foreach name [lsort [dict keys $instances]] {
  set master [[lindex [dict get $instances $name] 0] getMaster]
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] in {POWER GROUND} } {
      continue
    }
    foreach inst [dict get $instances $name] {
      set total 0
      foreach mpin [$mterm getMPins] {
        incr total [point_count $block $mpin [$inst getPinAccessIdx]]
      }
      puts "access $name [$mterm getName] [$inst getName] $total"
    }
  }
}
puts "access end"
