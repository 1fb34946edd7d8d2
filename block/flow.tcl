# Gated block place and route

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc step {text} {
  puts "== block: $text"
  flush stdout
}

proc stop_flow {text} {
  puts "block: $text"
  flush stdout
  error "block: $text"
}

set pdk_root [env_or PDK_ROOT ""]
if {$pdk_root eq ""} {
  stop_flow "PDK_ROOT is not set"
}
set lef_dir [env_or OGEE_LEF_DIR build/lef]
set netlist [env_or OGEE_BLOCK_NETLIST block/gated_block.v]
set plan [env_or OGEE_BLOCK_PLAN build/block/gated_block/plan.tcl]
set stop_after [env_or OGEE_STOP_AFTER ""]
source [env_or OGEE_BLOCK_CONFIG block/config.tcl]
if {![file exists $plan]} {
  stop_flow "missing plan $plan; write it with python -m ogee.floorplan"
}
source $plan
set out_dir [env_or OGEE_BLOCK_OUT build/block/$top]
file mkdir $out_dir

set tech_lef $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set cell_lefs [lsort [glob -nocomplain $lef_dir/ogee__*.lef]]
if {[llength $cell_lefs] == 0} {
  stop_flow "no cell LEF in $lef_dir; run make cells"
}

# read the kit's technology and the cells
step "read $tech_lef and [llength $cell_lefs] cells' LEF from $lef_dir"
foreach path [concat [list $tech_lef $lef_dir/ogee_site.lef] $cell_lefs] {
  if {![file exists $path]} {
    stop_flow "missing $path"
  }
  read_lef $path
}
step "read $netlist, top $top, plan $plan"
read_verilog $netlist
link_design $top

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]

# return the site or master of that name from the LEF read, or stop
proc lib_find {method name} {
  foreach lib [[ord::get_db] getLibs] {
    set found [$lib $method $name]
    if {$found ne "NULL"} {
      return $found
    }
  }
  stop_flow "no LEF defines $name"
}

proc um {value} {
  return [expr {round($value * $::dbu)}]
}

# size the core to the switch row of the plan, which must be full
set switch_insts {}
set row_width 0
foreach name $switch_order {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    stop_flow "the plan's switch-row cell $name is not in the netlist"
  }
  lappend switch_insts $inst
  incr row_width [[$inst getMaster] getWidth]
}
set site [lib_find findSite ogee_site]
set site_width [$site getWidth]
set row_height [$site getHeight]
if {$row_width != $row_sites * $site_width} {
  stop_flow "the switch row is [expr {$row_width / double($dbu)}] um, not the plan's $row_sites sites"
}
set core_x0 [expr {$margin_sites * $site_width}]
set core_y0 [expr {$margin_rows * $row_height}]
set core_x1 [expr {$core_x0 + $row_width}]
set core_y1 [expr {$core_y0 + ($logic_rows + 1) * $row_height}]
set die_x1 [expr {$core_x1 + $core_x0}]
set die_y1 [expr {$core_y1 + $core_y0}]

step "floorplan: switch row of [llength $switch_insts] cells, [expr {$row_width / double($dbu)}] um, over $logic_rows logic rows"
initialize_floorplan -site ogee_site \
  -die_area [list 0 0 [expr {$die_x1 / double($dbu)}] [expr {$die_y1 / double($dbu)}]] \
  -core_area [list [expr {$core_x0 / double($dbu)}] [expr {$core_y0 / double($dbu)}] \
                   [expr {$core_x1 / double($dbu)}] [expr {$core_y1 / double($dbu)}]]

# check that the switch row is the top row and R0, so it faces the logic rows across VGND
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $rows] != $logic_rows + 1} {
  stop_flow "the floorplan has [llength $rows] rows, not $logic_rows logic rows and a switch row"
}
set switch_row [lindex $rows end]
set switch_orient [$switch_row getOrient]
if {$switch_orient ne "R0"} {
  stop_flow "the switch row [$switch_row getName] is $switch_orient, not R0: with $logic_rows logic rows beneath it, its VPWR edge and KAPWR nwell would abut a logic row's VPWR nwell; use an even number of logic rows"
}
set switch_y [lindex [$switch_row getOrigin] 1]
step "switch row [$switch_row getName] is R0 at y [expr {$switch_y / double($dbu)}] um with $logic_rows logic rows beneath"
if {$stop_after eq "floorplan"} {
  step "stop after the floorplan"
  exit 0
}

make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# place the switch row left to right in the plan's order, and fix it
step "place and fix the switch row"
set x $core_x0
foreach inst $switch_insts {
  $inst setOrient R0
  $inst setLocation $x $switch_y
  $inst setPlacementStatus FIRM
  incr x [[$inst getMaster] getWidth]
}

# insert the logic rows' taps at the plan's sites, at most tap_pitch_max apart
set tap_master [lib_find findMaster ogee__tap]
step "insert [llength $tap_sites] taps in each logic row, at sites $tap_sites"
for {set row 0} {$row < $logic_rows} {incr row} {
  set db_row [lindex $rows $row]
  set y [lindex [$db_row getOrigin] 1]
  foreach site_index $tap_sites {
    set name tap_r${row}_$site_index
    if {[$block findInst $name] ne "NULL"} {
      stop_flow "the netlist already has an instance $name"
    }
    set inst [odb::dbInst_create $block $tap_master $name]
    $inst setOrient [$db_row getOrient]
    $inst setLocation [expr {$core_x0 + $site_index * $site_width}] $y
    $inst setPlacementStatus FIRM
  }
}

# connect the supplies; logic wells follow VPWR, the switch row's own ties are inside its cells
clear_global_connect
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$} -ground
add_global_connection -net KAPWR -pin_pattern {^KAPWR$} -power
global_connect

# lay followpins and met4 straps; VGND straps reach the die edges as ports, while the
# switched VPWR stays inside the core, so a parent cannot tie it to a supply by its name.
# Both sets of straps are counted, because pdngen otherwise lays one that starts inside the
# core and ends past its right edge.
step "power grid: followpins and met4 straps"
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset -nets VPWR \
  -number_of_straps $vpwr_straps
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch \
  -offset [expr {$strap_offset + $strap_width + $strap_spacing}] -nets VGND -extend_to_boundary \
  -number_of_straps $vgnd_straps
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# draw the KAPWR met2 line along the switch row, its met4 straps and their via stacks
step "KAPWR line and straps"
set kapwr [$block findNet KAPWR]
$kapwr setSpecial
$kapwr setSigType POWER
set kapwr_wire [odb::dbSWire_create $kapwr ROUTED]
set met2 [$tech findLayer met2]
set met3 [$tech findLayer met3]
set met4 [$tech findLayer met4]
set line_y0 [expr {$switch_y + [um 2.32]}]
set line_y1 [expr {$switch_y + [um 3.12]}]
odb::dbSBox_create $kapwr_wire $met2 $core_x0 $line_y0 $core_x1 $line_y1 STRIPE
set via2 [$tech findVia M2M3_PR]
set via3 [$tech findVia M3M4_PR]
set half [expr {[um $kapwr_strap_width] / 2}]
set line_centre [expr {($line_y0 + $line_y1) / 2}]

# refuse a KAPWR strap outside the core, or nearer a VPWR or VGND strap than their own spacing
set others {}
foreach net_name {VPWR VGND} {
  foreach swire [[$block findNet $net_name] getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia] && [$sbox getTechLayer] eq $met4} {
        lappend others [list $net_name [$sbox xMin] [$sbox xMax]]
      }
    }
  }
}
foreach strap_x $kapwr_strap_x {
  set centre [expr {$core_x0 + [um $strap_x]}]
  set x0 [expr {$centre - $half}]
  set x1 [expr {$centre + $half}]
  if {$x0 < $core_x0 || $x1 > $core_x1} {
    stop_flow "the KAPWR strap at $strap_x um lies outside the core (0 to [expr {($core_x1 - $core_x0) / double($dbu)}] um)"
  }
  foreach other $others {
    lassign $other net_name other_x0 other_x1
    if {$x0 < $other_x1 + [um $strap_spacing] && $x1 > $other_x0 - [um $strap_spacing]} {
      stop_flow "the KAPWR strap at $strap_x um is within $strap_spacing um of a $net_name strap"
    }
  }
}
step "KAPWR straps at $kapwr_strap_x um from the core's left edge"
if {$stop_after eq "straps"} {
  step "stop after the strap checks"
  exit 0
}

# lay the plan's cuts in two rows at the cut layers' least pitch, 0.4 um, within the strap and
# its 0.065 um of met4 around a via3 cut
set columns [expr {$kapwr_cuts / 2}]
if {$kapwr_cuts % 2 || $columns < 1 || ($columns - 1) * 400 + 200 + 2 * 65 > 2 * $half} {
  stop_flow "$kapwr_cuts cuts do not fit two rows on a [expr {2 * $half / double($dbu)}] um strap"
}
set cut_dx {}
for {set column 0} {$column < $columns} {incr column} {
  lappend cut_dx [expr {int(round(($column - ($columns - 1) / 2.0) * 400))}]
}
foreach strap_x $kapwr_strap_x {
  set centre [expr {$core_x0 + [um $strap_x]}]
  set x0 [expr {$centre - $half}]
  set x1 [expr {$centre + $half}]
  odb::dbSBox_create $kapwr_wire $met4 $x0 0 $x1 $die_y1 STRIPE
  odb::dbSBox_create $kapwr_wire $met3 $x0 $line_y0 $x1 $line_y1 STRIPE

  foreach dx $cut_dx {
    foreach dy {-200 200} {
      odb::dbSBox_create $kapwr_wire $via2 [expr {$centre + $dx}] [expr {$line_centre + $dy}] STRIPE
      odb::dbSBox_create $kapwr_wire $via3 [expr {$centre + $dx}] [expr {$line_centre + $dy}] STRIPE
    }
  }
}

# make KAPWR a port at the ends of its straps; pdngen has made VGND's at the ends of the
# VGND straps, which reach the die's edges, and no port of VPWR
proc pin_strap_ends {net_name layer die_y1} {
  set block [ord::get_db_block]
  set net [$block findNet $net_name]
  set bterm [odb::dbBTerm_create $net $net_name]
  $bterm setIoType INOUT
  $bterm setSigType POWER
  $bterm setSpecial
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [$sbox getTechLayer] ne $layer} {
        continue
      }
      foreach {edge y0 y1} [list 0 0 [um 1.0] $die_y1 [expr {$die_y1 - [um 1.0]}] $die_y1] {
        if {[$sbox yMin] <= $edge && [$sbox yMax] >= $edge} {
          set pin [odb::dbBPin_create $bterm]
          $pin setPlacementStatus FIRM
          odb::dbBox_create $pin $layer [$sbox xMin] $y0 [$sbox xMax] $y1
        }
      }
    }
  }
}
pin_strap_ends KAPWR $met4 $die_y1
foreach net_name {KAPWR VGND VPWR} {
  set bterm [$block findBTerm $net_name]
  set shapes 0
  if {$bterm ne "NULL"} {
    foreach bpin [$bterm getBPins] {
      incr shapes [llength [$bpin getBoxes]]
    }
  }
  step "$net_name: $shapes port shapes at the die's edges"
}

# place the signal pins, then the logic
step "pins and global placement"
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density $place_density
step "detailed placement"
detailed_placement
check_placement -verbose

# fill the logic rows' gaps, so that their wells and implants stay whole
step "fill logic-row gaps"
filler_placement -prefix filler_ {ogee__fill_4 ogee__fill_2 ogee__fill_1}
global_connect
check_placement -verbose

# route
step "global route"
set_routing_layers -signal $signal_layers
global_route
step "detailed route, seed $seed"
detailed_route -or_seed $seed -output_drc $out_dir/route_drc.rpt -verbose 1

step "write $out_dir/$top.odb and .def"
write_db $out_dir/$top.odb
write_def $out_dir/$top.def
write_verilog -include_pwr_gnd $out_dir/${top}_routed.v

# report the supply shapes for the electromigration check
source [file join [file dirname [info script]] power_report.tcl]
step "write $out_dir/power.txt"
write_power_report $out_dir/power.txt $switch_row {KAPWR VPWR VGND}
step "done"
