set block [ord::get_db_block]
set tech [ord::get_db_tech]

# Middle band, master y
set band_bottom [ord::microns_to_dbu 3.26]
set band_top [ord::microns_to_dbu 4.30]

# Gaps in a master's middle rail
proc rail_gaps { master } {
  set middle [expr { [$master getHeight] / 2 }]
  set pieces {}
  foreach mpin [[$master findMTerm VDD] getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] eq "Metal1"
           && [$box yMin] < $middle && [$box yMax] > $middle } {
        lappend pieces [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  if { $pieces eq {} } {
    error "[$master getName] has no VDD Metal1 on its middle rail"
  }
  lassign [lindex $pieces 0] - bottom - top
  set gaps {}
  set edge 0
  foreach piece [lsort -integer -index 0 $pieces] {
    lassign $piece left - right
    if { $left > $edge } {
      lappend gaps [list $edge $bottom $left $top]
    }
    set edge [expr { max($edge, $right) }]
  }
  if { $edge < [$master getWidth] } {
    lappend gaps [list $edge $bottom [$master getWidth] $top]
  }
  return $gaps
}

# Master rectangle in die coordinates
proc to_die { inst rect } {
  lassign $rect x1 y1 x2 y2
  set box [$inst getBBox]
  set orient [$inst getOrient]
  if { $orient ni {R0 MX MY R180} } {
    error "[$inst getName] has orientation $orient, which no row gives"
  }
  if { $orient in {MY R180} } {
    lassign [list [expr { [$box getDX] - $x2 }] [expr { [$box getDX] - $x1 }]] x1 x2
  }
  if { $orient in {MX R180} } {
    lassign [list [expr { [$box getDY] - $y2 }] [expr { [$box getDY] - $y1 }]] y1 y2
  }
  set x [$box xMin]
  set y [$box yMin]
  return [list [expr { $x + $x1 }] [expr { $y + $y1 }] [expr { $x + $x2 }] [expr { $y + $y2 }]]
}

# RAIL GAPS
# pdngen drew the Metal1 VDD followpin at floorplan straight across the emitter pads over
# each of our cells' bipolar column. A redrawn followpin stops short of a routing blockage.
set blockages {}
set bands {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { ![string match sw_bnd_* [$master getName]] } {
    continue
  }
  foreach gap [rail_gaps $master] {
    lappend blockages [odb::dbObstruction_create $block [$tech findLayer Metal1] \
      {*}[to_die $inst $gap]]
  }
  lappend bands [to_die $inst [list 0 $band_bottom [$master getWidth] $band_top]]
}

# GRID
pdngen -ripup
source $::env(PDN_TCL)
pdngen

foreach blockage $blockages {
  odb::dbObstruction_destroy $blockage
}

# VIAS IN THE MIDDLE BANDS
# pdngen does not see a placed cell's Metal2, so a stack's Via1 and Via2 in the middle band
# can land on A or X. Blocking them there instead sends pdngen's channel repair into endless
# recursion (OpenROAD 26Q2), so they come out here, and the rest of the stack lands on the
# cell's own VDD bridge on Metal3.
set removed {}
foreach swire [[$block findNet VDD] getSWires] {
  foreach wire [$swire getWires] {
    if { ![$wire isVia] } {
      continue
    }
    set via [$wire getBlockVia]
    if { $via eq "NULL" } {
      set via [$wire getTechVia]
    }
    if { [[$via getBottomLayer] getName] ni {Metal1 Metal2} } {
      continue
    }
    foreach band $bands {
      lassign $band x1 y1 x2 y2
      if { [$wire xMin] < $x2 && [$wire xMax] > $x1 && [$wire yMin] < $y2 && [$wire yMax] > $y1 } {
        lappend removed $wire
        break
      }
    }
  }
}
foreach wire $removed {
  odb::dbSBox_destroy $wire
}
puts "Rail gaps: [llength $blockages] blocked, [llength $removed] vias removed from middle bands"
