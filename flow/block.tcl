proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc template {root} {
  set file [open [file join $root tech template.toml]]
  set section ""
  set values [dict create]
  foreach line [split [read $file] "\n"] {
    if {[regexp {^\[(\w+)\]} $line -> name]} {
      set section $name
    } elseif {[regexp {^(\w+)\s*=\s*([^#]*)} $line -> key value]} {
      dict set values $section.$key [string map {\" "" , " " [ "" ] ""} [string trim $value]]
    }
  }
  close $file
  return $values
}

proc lap {name} {
  set now [clock milliseconds]
  puts "$name took [format %.1f [expr {($now - $::lap) / 1000.0}]] s"
  set ::lap $now
}

proc fail {message} {
  puts "FLOW FAIL: $message"
  exit 1
}

proc tap_columns {folders master} {
  foreach folder $folders {
    set path [file join $folder $master.placement.txt]
    if {![file isfile $path]} {
      continue
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^tap_columns_um\s+(.*)$} $text -> listed]} {
      return {}
    }
    foreach column $listed {
      if {![string is double -strict $column]} {
        fail "cannot read the tap columns '$listed' of $master in $path"
      }
    }
    return $listed
  }
  return {}
}

set start [clock milliseconds]
set lap $start
set root [file normalize [file join [file dirname [info script]] ..]]
set block [setting BLOCK hb_sr8_c2mos]
set out [file normalize [setting OUT [file join $root build block $block]]]
set rows [setting ROWS 3]
set utilisation [setting UTILISATION 0.50]
set route_iterations [setting ROUTE_ITERATIONS 10]
set netlist [setting NETLIST [file join $root blocks $block.v]]
set extra_lefs [setting LEFS {}]
set report_folders [setting REPORTS [file join $root build gds]]
set template [template $root]
set tap_cell [dict get $template tap.cell]
set tap_pitch [dict get $template tap.pitch]
set fill_cells [dict get $template fill.cells]
set site_name [dict get $template site.name]
file mkdir $out

# libraries and netlist
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef [file join $root lef hb_core.lef]
foreach lef [lsort [glob [file join $root lef hb_*.lef]]] {
  if {[file tail $lef] ne "hb_core.lef"} {
    read_lef $lef
  }
}
foreach lef $extra_lefs {
  read_lef $lef
}
read_liberty [file join $root lib hb_sg13g2_typ_1p20V_25C.lib]
read_verilog $netlist
link_design $block

set db_block [ord::get_db_block]
foreach lib [[ord::get_db] getLibs] {
  if {[set site [$lib findSite $site_name]] ne "NULL"} {
    break
  }
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set tap_master [[ord::get_db] findMaster $tap_cell]
set tap_width [ord::dbu_to_microns [$tap_master getWidth]]
set tap_room [expr {$tap_pitch - $tap_width}]

# floorplan
# the margins are whole Metal2 pitches across and a whole row up, so that the pin landings
# of every placed cell stand on the block's Metal2 tracks and the rows on the Metal1 and Metal3 tracks
set margin_x 4.80
set margin_y 5.04
set cell_area 0.0
foreach inst [$db_block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set row_sites [expr {int(ceil($cell_area / $utilisation / $rows / $row_height / $site_width))}]
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_tracks

# taps
# hb_tap is placed here rather than by tapcell, which staggers the taps from row to row
set tap_sites [expr {int(round($tap_width / $site_width))}]
set pitch_sites [expr {int(round($tap_pitch / $site_width))}]
set last [expr {$row_sites - $tap_sites}]
set tap_sites_at {}
for {set k 0} {$k < $last} {incr k $pitch_sites} {
  if {$k + $tap_sites <= $last} {
    lappend tap_sites_at $k
  }
}
lappend tap_sites_at $last
set tap_offsets {}
foreach k $tap_sites_at {
  lappend tap_offsets [expr {$k * $site_width}]
}

# self-tapped cells
# a cell wider than the room between taps counts as self-tapped only when its placement report lists its tap
# columns; it is placed before hb_tap with its left edge on a tap position, so every strap over it lands on a column
set self_tapped [dict create]
foreach inst [$db_block getInsts] {
  set master [$inst getMaster]
  set master_name [$master getName]
  set width [ord::dbu_to_microns [$master getWidth]]
  if {$master_name eq $tap_cell || $width <= $tap_room + 1e-6} {
    continue
  }
  set columns [tap_columns $report_folders $master_name]
  if {$columns eq {}} {
    continue
  }
  for {set strap 0.0} {$strap < $width - 1e-6} {set strap [expr {$strap + $tap_pitch}]} {
    set landed 0
    foreach column $columns {
      if {abs($column - $strap) < 1e-3} {
        set landed 1
      }
    }
    if {!$landed} {
      fail "$master_name is $width um wide with tap columns at {$columns} um, so the strap at [format %.2f $strap] um from its left edge would miss them"
    }
  }
  dict set self_tapped [$inst getName] [list $inst $width $columns]
}

set rows_list [$db_block getRows]
set covered [dict create]
set occupied [dict create]
for {set row 0} {$row < $rows} {incr row} {
  dict set occupied $row {}
}
set placing [lsort -real -decreasing -index 1 [lmap name [lsort [dict keys $self_tapped]] {
  list $name [lindex [dict get $self_tapped $name] 1]
}]]
foreach entry $placing {
  lassign [dict get $self_tapped [lindex $entry 0]] inst width columns
  set name [$inst getName]
  set sites [expr {int(round($width / $site_width))}]
  set column_sites {}
  foreach column $columns {
    lappend column_sites [expr {int(round($column / $site_width))}]
  }
  set placed 0
  foreach k $tap_sites_at {
    for {set row 0} {$row < $rows && !$placed} {incr row} {
      if {$k + $sites > $row_sites} {
        continue
      }
      set clear 1
      foreach span [dict get $occupied $row] {
        if {$k < [lindex $span 1] && [lindex $span 0] < $k + $sites} {
          set clear 0
        }
      }
      set under {}
      foreach position $tap_sites_at {
        if {$position >= $k && $position < $k + $sites} {
          if {[lsearch -exact -integer $column_sites [expr {$position - $k}]] < 0} {
            set clear 0
          }
          lappend under $position
        }
      }
      if {!$clear} {
        continue
      }
      set db_row [lindex $rows_list $row]
      set origin [$db_row getOrigin]
      $inst setOrient [$db_row getOrient]
      $inst setLocation [expr {[lindex $origin 0] + $k * [$site getWidth]}] [lindex $origin 1]
      $inst setPlacementStatus FIRM
      dict lappend occupied $row [list $k [expr {$k + $sites}]]
      foreach position $under {
        dict set covered $row,$position 1
      }
      set placed 1
      set under_um [lmap position $under {format %.2f [expr {$position * $site_width}]}]
      puts "$name ([[$inst getMaster] getName]) in row $row at x = core origin + [format %.2f [expr {$k * $site_width}]] um, in place of the taps at {$under_um} um"
    }
    if {$placed} {
      break
    }
  }
  if {!$placed} {
    fail "$name ([[$inst getMaster] getName], $width um wide) has no tap position clear of the other self-tapped cells and within the core rows of [format %.2f $core_width] um; add rows or lower the utilisation"
  }
}

# hb_tap at the tap positions left free
set row_index 0
foreach row $rows_list {
  set origin [$row getOrigin]
  set orient [$row getOrient]
  foreach k $tap_sites_at {
    if {[dict exists $covered $row_index,$k]} {
      continue
    }
    set tap [odb::dbInst_create $db_block $tap_master "tap_${row_index}_$k"]
    $tap setOrient $orient
    $tap setLocation [expr {[lindex $origin 0] + $k * [$site getWidth]}] [lindex $origin 1]
    $tap setPlacementStatus FIRM
  }
  incr row_index
}

# tap gaps and the widest row cell
set widest 0.0
set widest_cell ""
foreach inst [$db_block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] eq $tap_cell || [dict exists $self_tapped [$inst getName]]} {
    continue
  }
  set width [ord::dbu_to_microns [$master getWidth]]
  if {$width > $widest} {
    set widest $width
    set widest_cell [$master getName]
  }
}
set previous_end 0.0
set widest_gap 0.0
foreach offset $tap_offsets {
  set gap [expr {$offset - $previous_end}]
  if {$gap > $tap_room + 1e-6} {
    fail "a row gap of [format %.2f $gap] um between taps at x = [format %.2f $previous_end] um, more than $tap_room um"
  }
  set widest_gap [expr {max($widest_gap, $gap)}]
  set previous_end [expr {$offset + $tap_width}]
}
puts "taps at x = core origin + {$tap_offsets} um in $rows rows, widest gap [format %.2f $widest_gap] um"
if {$widest > $widest_gap + 1e-6} {
  fail "$widest_cell is $widest um wide and does not fit the widest row gap of [format %.2f $widest_gap] um; it would need tap columns of its own"
}

# a gap for each wide cell
# two cells wider than half the room never share a gap, so the widest such cells are matched
# with the widest gaps before placement, because the detailed placer only reports that it failed
set gaps {}
for {set row 0} {$row < $rows} {incr row} {
  set spans [dict get $occupied $row]
  foreach k $tap_sites_at {
    if {![dict exists $covered $row,$k]} {
      lappend spans [list $k [expr {$k + $tap_sites}]]
    }
  }
  set previous_end 0
  foreach span [lsort -integer -index 0 $spans] {
    lappend gaps [expr {([lindex $span 0] - $previous_end) * $site_width}]
    set previous_end [lindex $span 1]
  }
}
set wide {}
foreach inst [$db_block getInsts] {
  set width [ord::dbu_to_microns [[$inst getMaster] getWidth]]
  if {[[$inst getMaster] getName] ne $tap_cell && ![dict exists $self_tapped [$inst getName]] && $width > $tap_room / 2} {
    lappend wide $width
  }
}
set gaps [lsort -real -decreasing $gaps]
set wide [lsort -real -decreasing $wide]
foreach width $wide gap [lrange $gaps 0 [expr {[llength $wide] - 1}]] {
  if {$gap eq "" || $width > $gap + 1e-6} {
    set fitting 0
    foreach one $gaps {
      if {$one >= $width - 1e-6} {
        incr fitting
      }
    }
    fail "[llength $wide] cells are wider than half the room between taps and each needs a gap of its own, but only $fitting of the [llength $gaps] row gaps hold a cell of $width um; add rows or lower the utilisation"
  }
}
puts "[llength $wide] wide cells for [llength $gaps] row gaps"

# block pins
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude top:* -exclude bottom:*

# power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
# Metal4 straps stand only over hb_tap, VDD over its left half and VSS over its right half, because
# the logic cells hold Metal2 as close as 0.32 um to the rail centres, too close for a strap's via stack
foreach offset $tap_offsets {
  add_pdn_stripe -grid core -layer Metal4 -width 0.20 -spacing 0.28 -offset [expr {$offset + 0.24}] \
    -pitch $tap_pitch -number_of_straps 1 -starts_with POWER
}
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
lap floorplan

# placement density
# the taps and self-tapped cells are fixed before placement, so the global placer measures the utilisation on
# the core less them, which lies above UTILISATION; a density below that would be raised by the placer itself
set fixed_area 0.0
set movable_area 0.0
foreach inst [$db_block getInsts] {
  set master [$inst getMaster]
  set area [expr {[ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  if {[$master getName] eq $tap_cell || [dict exists $self_tapped [$inst getName]]} {
    set fixed_area [expr {$fixed_area + $area}]
  } else {
    set movable_area [expr {$movable_area + $area}]
  }
}
set placed_utilisation [expr {$movable_area / ($core_width * $core_height - $fixed_area)}]
set fixed_cells [expr {[dict size $self_tapped] ? "its taps and self-tapped cells" : "its taps"}]
set least_density 0.70
set density_margin 0.05
if {[info exists ::env(PLACE_DENSITY)] && $::env(PLACE_DENSITY) ne ""} {
  set density $::env(PLACE_DENSITY)
  if {$density < $placed_utilisation} {
    fail "PLACE_DENSITY $density is below the utilisation of [format %.3f $placed_utilisation] of the core less $fixed_cells; raise PLACE_DENSITY or lower UTILISATION"
  }
} else {
  set density [expr {max($least_density, ceil(($placed_utilisation + $density_margin) * 100) / 100.0)}]
}
if {$density > 1.0} {
  fail "a utilisation of [format %.3f $placed_utilisation] of the core less $fixed_cells leaves no density margin; lower UTILISATION"
}
puts "placement density [format %.2f $density] for a utilisation of [format %.3f $placed_utilisation] of the core less $fixed_cells"

# placement
global_placement -density $density
detailed_placement
check_placement -verbose
filler_placement $fill_cells
global_connect
check_placement -verbose
write_def [file join $out $block.placed.def]
lap placement

# routing
set_routing_layers -signal Metal2-Metal4 -clock Metal2-Metal4
global_route -guide_file [file join $out route.guide]
detailed_route -droute_end_iter $route_iterations -output_drc [file join $out drc.rpt] -verbose 1
set violations [detailed_route_num_drvs]
lap routing

write_db [file join $out $block.odb]
write_def [file join $out $block.def]
write_verilog [file join $out $block.routed.v]
write_abstract_lef [file join $out $block.lef]

# parasitics for timing
# the kit ships no extraction rules for OpenRCX, so the wires are estimated from the global routes
# with the technology LEF's layer resistance and capacitance
estimate_parasitics -global_routing -spef_file [file join $out $block.spef]
lap output

set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
set report [open [file join $out route.txt] w]
puts $report "block $block"
puts $report "route_iterations $route_iterations"
puts $report "violations $violations"
puts $report "elapsed_s [format %.1f $elapsed]"
close $report
puts "detailed route violations: $violations within $route_iterations iterations"
puts "elapsed: [format %.1f $elapsed] s"
if {$violations != 0} {
  fail "$violations violations remain after $route_iterations detailed-route iterations, see [file join $out drc.rpt]"
}
