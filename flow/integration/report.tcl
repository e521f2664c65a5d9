# -----------------------------------------------------------------------------
# report.tcl  Macro pins, power, antennas and timing after route
# -----------------------------------------------------------------------------
set results $::env(RESULTS_DIR)
set macro   u_rom

# ============================================================================
# Libraries and design
# ============================================================================
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

set block [ord::get_db_block]
set inst  [$block findInst $macro]
if { $inst == "NULL" } {
  error "no instance $macro"
}

puts "==== libraries"
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    if { [string match "bidrom_*.lib" [file tail $lib]] } {
      puts "macro liberty $corner $lib"
    }
  }
}

# ============================================================================
# Placement
# ============================================================================
# Pin boxes below are moved by the origin alone, so any other orientation
# is refused.
set dbu [$block getDbUnitsPerMicron]
lassign [$inst getLocation] origin_x origin_y
puts "==== placement"
puts [format "macro %s master %s orient %s status %s at %.3f %.3f" $macro \
  [[$inst getMaster] getName] [$inst getOrient] [$inst getPlacementStatus] \
  [expr { double($origin_x) / $dbu }] [expr { double($origin_y) / $dbu }]]
if { [$inst getOrient] != "R0" } {
  error "$macro is placed at [$inst getOrient], not R0"
}

proc pin_boxes { iterm origin_x origin_y } {
  set boxes {}
  foreach mpin [[$iterm getMTerm] getMPins] {
    foreach box [$mpin getGeometry] {
      set layer [$box getTechLayer]
      if { $layer == "NULL" } {
        continue
      }
      lappend boxes [list [$layer getName] \
        [expr { [$box xMin] + $origin_x }] [expr { [$box yMin] + $origin_y }] \
        [expr { [$box xMax] + $origin_x }] [expr { [$box yMax] + $origin_y }]]
    }
  }
  return $boxes
}

proc overlaps { ax0 ay0 ax1 ay1 bx0 by0 bx1 by1 } {
  expr { $ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1 }
}

# Two boxes that share a stretch of edge without overlapping
proc abuts { ax0 ay0 ax1 ay1 bx0 by0 bx1 by1 } {
  set width  [expr { min($ax1, $bx1) - max($ax0, $bx0) }]
  set height [expr { min($ay1, $by1) - max($ay0, $by0) }]
  expr { ($width == 0 && $height > 0) || ($height == 0 && $width > 0) }
}

proc via_layers { shape } {
  set via [$shape getTechVia]
  if { $via == "NULL" } {
    set via [$shape getVia]
  }
  list [[$via getBottomLayer] getName] [[$via getTopLayer] getName]
}

# ============================================================================
# Signal pins
# ============================================================================
# A pin is reached when a routed segment on the pin's own layer, or a via
# with a cut landing on that layer, overlaps one of the pin's boxes. A wire
# that only abuts the pin's edge is listed with "(abut)": it connects, but
# the router stopped at the macro's boundary.
puts "==== signal pins"
set path_iterator [odb::dbWirePathItr]
set path          [odb::dbWirePath]
set path_shape    [odb::dbWirePathShape]
foreach iterm [$inst getITerms] {
  set mterm [$iterm getMTerm]
  if { [$mterm getSigType] != "SIGNAL" } {
    continue
  }
  set pin   [$mterm getName]
  set boxes [pin_boxes $iterm $origin_x $origin_y]
  set pin_layers [lsort -unique [lmap box $boxes { lindex $box 0 }]]
  set net   [$iterm getNet]
  set reached {}
  if { $net != "NULL" && [$net getWire] != "NULL" } {
    $path_iterator begin [$net getWire]
    while { [$path_iterator getNextPath $path] } {
      while { [$path_iterator getNextShape $path_shape] } {
        set shape [$path_shape cget -shape]
        if { [$shape isVia] } {
          set layers [via_layers $shape]
          set how    [join $layers -]
        } else {
          set layers [[$path_shape cget -layer] getName]
          set how    $layers
        }
        foreach box $boxes {
          lassign $box layer x0 y0 x1 y1
          if { [lsearch -exact $layers $layer] < 0 } {
            continue
          }
          set shape_box [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
          if { [overlaps $x0 $y0 $x1 $y1 {*}$shape_box] } {
            lappend reached $how
          } elseif { [abuts $x0 $y0 $x1 $y1 {*}$shape_box] } {
            lappend reached "${how}(abut)"
          }
        }
      }
    }
  }
  set net_name [expr { $net == "NULL" ? "-" : [$net getName] }]
  set reached  [lsort -unique $reached]
  puts [format "pin %-4s layer %-7s net %-12s reached %s" $pin [join $pin_layers ,] $net_name \
    [expr { [llength $reached] ? [join $reached ,] : "none" }]]
}

# ============================================================================
# Power pins
# ============================================================================
# check_power_grid takes the macro's straps of one net as one pin and passes
# while any of them is connected, so every strap is also checked for a via
# of its own net from the layer above.
puts "==== power pins"
foreach iterm [$inst getITerms] {
  set mterm [$iterm getMTerm]
  if { [$mterm getSigType] ni {POWER GROUND} } {
    continue
  }
  set pin [$mterm getName]
  set net [$iterm getNet]
  if { $net == "NULL" } {
    puts "power $pin net - straps 0 connected 0 vias 0 grid 0"
    continue
  }
  set straps [pin_boxes $iterm $origin_x $origin_y]
  set connected 0
  set vias 0
  foreach strap $straps {
    lassign $strap layer x0 y0 x1 y1
    set landed 0
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if { ![$box isVia] } {
          continue
        }
        set via [$box getTechVia]
        if { $via == "NULL" } {
          set via [$box getBlockVia]
        }
        if { [[$via getBottomLayer] getName] == $layer &&
             [overlaps $x0 $y0 $x1 $y1 [$box xMin] [$box yMin] [$box xMax] [$box yMax]] } {
          incr landed
        }
      }
    }
    incr vias $landed
    if { $landed } {
      incr connected
    }
  }

  # check_power_grid stops with an error on an open grid, which is counted
  # as open here so that the rest of the report is still written.
  if { [catch { check_power_grid -net [$net getName] } grid] } {
    set grid 0
  }
  puts "power $pin net [$net getName] straps [llength $straps] connected $connected vias $vias grid $grid"
}

# ============================================================================
# Antennas
# ============================================================================
puts "==== antennas"
set antenna_nets [check_antennas]
puts "antenna violating nets $antenna_nets"

# ============================================================================
# Timing through the macro
# ============================================================================
set macro_outputs [get_pins $macro/q*]
foreach {corner delay} {slow max fast max slow min fast min} {
  set kind [expr { $delay == "max" ? "setup" : "hold" }]
  puts "==== macro $kind $corner"
  report_checks -through $macro_outputs -path_delay $delay -scenes $corner \
    -format full -fields {input_pins} -digits 4
}

# The worst path above may start at en, so the address path is given alone.
puts "==== macro address setup slow"
report_checks -through [get_pins $macro/a*] -path_delay max -scenes slow \
  -format full -fields {input_pins} -digits 4
puts "==== end"
