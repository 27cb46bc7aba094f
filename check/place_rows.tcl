# INPUTS

set site_name onrow_hv33
set end_cap hvtap
set filler hvfill_1
set margin_sites 20 ;# die margin left and right, for the pins
set margin_rows 2 ;# die margin below and above

set required {PLACE_ROWS_TECH_LEF PLACE_ROWS_LEFS PLACE_ROWS_VERILOG PLACE_ROWS_TOP PLACE_ROWS_ROWS PLACE_ROWS_DEF}
foreach variable $required {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "$variable is not set"
  }
}
set rows $::env(PLACE_ROWS_ROWS)
if {![string is integer -strict $rows] || $rows < 1} {
  error "PLACE_ROWS_ROWS is not a row count: $rows"
}
set utilisation [expr {[info exists ::env(PLACE_ROWS_UTILISATION)] ? $::env(PLACE_ROWS_UTILISATION) : ""}]
set sites [expr {[info exists ::env(PLACE_ROWS_SITES)] ? $::env(PLACE_ROWS_SITES) : ""}]
if {($utilisation eq "") == ($sites eq "")} {
  error "set exactly one of PLACE_ROWS_UTILISATION and PLACE_ROWS_SITES"
}
if {$utilisation ne "" && (![string is double -strict $utilisation] || $utilisation <= 0
                          || $utilisation > 1)} {
  error "PLACE_ROWS_UTILISATION is not a fraction: $utilisation"
}
if {$sites ne "" && (![string is integer -strict $sites] || $sites < 1)} {
  error "PLACE_ROWS_SITES is not a site count: $sites"
}

# LIBRARY AND DESIGN

read_lef $::env(PLACE_ROWS_TECH_LEF)
foreach lef $::env(PLACE_ROWS_LEFS) {
  read_lef $lef
}
read_verilog $::env(PLACE_ROWS_VERILOG)
link_design $::env(PLACE_ROWS_TOP)

set db [ord::get_db]
set block [ord::get_db_block]
set micron [[$db getTech] getDbUnitsPerMicron]
proc um {value} {
  return [format %.2f [expr {double($value) / $::micron}]]
}

set site ""
foreach library [$db getLibs] {
  set found [$library findSite $site_name]
  if {$found ne "NULL"} {
    set site $found
  }
}
if {$site eq ""} {
  error "no site $site_name in the LEFs"
}
foreach name [list $end_cap $filler] {
  if {[$db findMaster $name] eq "NULL"} {
    error "no cell $name in the LEFs"
  }
}
set site_width [$site getWidth]
set site_height [$site getHeight]
set tap_width [[$db findMaster $end_cap] getWidth]

set cell_width 0
set widest ""
set widest_width 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getHeight] != $site_height} {
    error "[$master getName] is not one row high"
  }
  incr cell_width [$master getWidth]
  if {[$master getWidth] > $widest_width} {
    set widest [$master getName]
    set widest_width [$master getWidth]
  }
}
if {$widest eq ""} {
  error "$::env(PLACE_ROWS_TOP) has no instances"
}

# FLOORPLAN

# the utilisation counts the netlist's cells, so the end caps come on top of it
if {$sites eq ""} {
  set sites [expr {int(ceil($cell_width / ($rows * $utilisation * $site_width)))}]
}
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $site_height}]
set left [expr {$margin_sites * $site_width}]
set bottom [expr {$margin_rows * $site_height}]
set core [list [um $left] [um $bottom] [um [expr {$left + $core_width}]] [um [expr {$bottom + $core_height}]]]
set die [list 0 0 [um [expr {2 * $left + $core_width}]] [um [expr {2 * $bottom + $core_height}]]]
initialize_floorplan -site $site_name -die_area $die -core_area $core
make_tracks

place_endcaps -left_edge $end_cap -right_edge $end_cap
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACEMENT

# the pin density adjustment inflates the cells past the core at this utilisation, so it is off
global_placement -density uniform -disable_pin_density_adjust
detailed_placement
filler_placement $filler
check_placement -verbose
write_def $::env(PLACE_ROWS_DEF)

# END CAPS AND SHARED ROWS

set orients {}
set tap_distance 0
set shared {}
foreach row [$block getRows] {
  set box [$row getBBox]
  lappend orients [$row getOrient]
  set taps {}
  set widest_here 0
  set others 0
  foreach inst [$block getInsts] {
    if {[[$inst getBBox] yMin] != [$box yMin]} {
      continue
    }
    set name [[$inst getMaster] getName]
    if {$name eq $end_cap} {
      lappend taps [list [[$inst getBBox] xMin] [[$inst getBBox] xMax]]
    } elseif {$name eq $widest} {
      incr widest_here
    } elseif {$name ne $filler} {
      incr others
    }
  }
  set taps [lsort -integer -index 0 $taps]
  if {[llength $taps] != 2 || [lindex $taps 0 0] != [$box xMin] || [lindex $taps end 1] != [$box xMax]} {
    error "row [$row getName] has [llength $taps] $end_cap, not one at each end and none between"
  }
  foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
    set distance [expr {([lindex $b 0] + [lindex $b 1] - [lindex $a 0] - [lindex $a 1]) / 2}]
    if {$distance > $tap_distance} {
      set tap_distance $distance
    }
  }
  if {$widest_here > 0} {
    if {$others == 0} {
      error "row [$row getName] holds $widest and no other cell"
    }
    lappend shared $others
  }
}

# REPORT

set counts [dict create logic 0 $end_cap 0 $filler 0]
set widest_count 0
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  dict incr counts [expr {$name eq $end_cap || $name eq $filler ? $name : "logic"}]
  if {$name eq $widest} {
    incr widest_count
  }
}

# when the free length is less than a row of the widest cells alone would leave, they must share rows
set row_count [llength [$block getRows]]
set free [expr {$row_count * ($core_width - 2 * $tap_width) - $cell_width}]
set fit [expr {min($widest_count, ($core_width - 2 * $tap_width) / $widest_width)}]
set alone [expr {$core_width - 2 * $tap_width - $fit * $widest_width}]

puts "place_rows rows: $row_count of [um $core_width] um on $site_name, [join $orients { }]"
set kinds [list "[dict get $counts logic] logic" "[dict get $counts $end_cap] $end_cap" \
  "[dict get $counts $filler] $filler"]
puts "place_rows instances: [llength [$block getInsts]], [join $kinds {, }]"
puts "place_rows widest cell: $widest [um $widest_width] um"
puts "place_rows largest $end_cap distance in a row: [um $tap_distance] um, centre to centre"
puts "place_rows rows holding $widest: [llength $shared], other cells in them: [join $shared { and }]"
puts "place_rows free row length: [um $free] um, a row of $fit $widest alone would leave [um $alone] um"
puts "place_rows: placement legal"
