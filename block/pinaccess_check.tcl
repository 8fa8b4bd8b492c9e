# ==============================================================================
# pinaccess_check.tcl  Detailed-router access points of one cell's pins
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cell avr_inv_x1
if {[info exists ::env(PINACCESS_CELL)]} {
  set cell $::env(PINACCESS_CELL)
}

set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef $root/lef/avrel_site.lef
set cell_lef $root/lef/$cell.lef
set margin   0.96

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

foreach lef [list $tech_lef $site_lef $cell_lef] {
  if {![file readable $lef]} {
    error "pinaccess_check: $lef: no such file"
  }
  read_lef $lef
}

set db     [ord::get_db]
set master [$db findMaster $cell]
if {$master == "NULL"} {
  error "pinaccess_check: $cell_lef holds no MACRO $cell"
}
set dbu    [[$db getTech] getDbUnitsPerMicron]
set width  [expr {double([$master getWidth]) / $dbu}]
set height [expr {double([$master getHeight]) / $dbu}]

# ------------------------------------------------------------------------------
# One-instance design
# ------------------------------------------------------------------------------

# the detailed router finds access points only for pins on a net, so every
# signal pin gets a net of its own once the design is linked
set channel [file tempfile verilog pinaccess_check.v]
puts $channel "module pinaccess_top ();\n  $cell u ();\nendmodule"
close $channel
try {
  read_verilog $verilog
  link_design pinaccess_top
} finally {
  file delete $verilog
}

set block [ord::get_db_block]
set inst  [$block findInst u]
foreach iterm [$inst getITerms] {
  set mterm [$iterm getMTerm]
  if {[$mterm getSigType] ni {POWER GROUND}} {
    $iterm connect [odb::dbNet_create $block [$mterm getName]]
  }
}

# ------------------------------------------------------------------------------
# Floorplan and tracks
# ------------------------------------------------------------------------------

# three rows with the cell alone in the middle one, the margin a whole number
# of sites so that the Metal2 tracks stay on the site centres
initialize_floorplan -site avrel_site \
  -die_area  [list 0 0 [expr {$width + 2 * $margin}] [expr {3 * $height}]] \
  -core_area [list $margin $height [expr {$width + $margin}] [expr {2 * $height}]]
$inst setOrient R0
$inst setLocation [expr {round($margin * $dbu)}] [expr {round($height * $dbu)}]
$inst setPlacementStatus FIRM

make_tracks Metal1 -x_offset 0    -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0    -x_pitch 0.42 -y_offset 0 -y_pitch 0.42

# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

pin_access

# points are in the master's coordinates; printed in nm
set counts [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin == "NULL"} {
    continue
  }
  set name [[$mpin getMTerm] getName]
  lassign [$point getPoint] x y
  set planar {}
  foreach direction {NORTH EAST SOUTH WEST} {
    if {[$point hasAccess $direction]} {
      lappend planar $direction
    }
  }
  if {$planar == {}} {
    set planar none
  }
  puts [format "access_point %s %s %d %d %s up=%d planar=%s" $cell $name \
    [expr {$x * 1000 / $dbu}] [expr {$y * 1000 / $dbu}] \
    [[$point getLayer] getName] [$point hasAccess UP] [join $planar ,]]
  dict incr counts $name
}

foreach mterm [$master getMTerms] {
  set name [$mterm getName]
  set found 0
  if {[dict exists $counts $name]} {
    set found [dict get $counts $name]
  }
  puts "pin_access $cell $name [$mterm getSigType] $found"
}
