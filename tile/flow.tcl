source [file join [file dirname [info script]] rules.tcl]

set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "tile_central"}]
set lef_dir [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "build/lef"}]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/tile"}]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 1}]
set lib_dir [expr {[info exists ::env(LIB_DIR)] ? $::env(LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : ""}]
set rcx_rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Detailed placement fails between taps near 60 % (DPL-0036), because the sleepy-stack
# multiplexer is almost as long as the gap between two taps.
set utilisation 40
set core_space 4.8
set seed 1

file mkdir $out
set_thread_count $threads

lassign [rules_value site] site_name site_width
set track_pitch [rules_value track_pitch_um]
set metal2_offset [rules_value metal2_first_track_x_um]
set rail_width [rules_value rail_width_um]
set tap_distance [rules_value tap_distance_um]
puts "tile: site $site_name, tap distance $tap_distance um"

# READ
if {[llength $corners] == 0} {
  error "the flow reads no Liberty: CORNERS names no corner"
}
define_corners {*}$corners
foreach corner $corners {
  set lib $lib_dir/usher_$corner.lib
  if {![file exists $lib]} {
    error "the flow reads no Liberty for $corner: $lib is missing"
  }
  read_liberty -corner $corner $lib
}
read_lef $kit_lef
read_lef $lef_dir/usher_site.lef
foreach lef [lsort [glob $lef_dir/*.lef]] {
  if {[file tail $lef] ne "usher_site.lef"} {
    read_lef $lef
  }
}
read_verilog tile/$design.v
link_design $design
set unmodelled [masters_without_liberty [ord::get_db_block]]
if {[llength $unmodelled] > 0} {
  error "the Liberty has no cell [join $unmodelled {, }] of $design"
}

# FLOORPLAN
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space $core_space -site $site_name
foreach layer {Metal1 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset 0 -y_pitch $track_pitch
}
make_tracks Metal2 -x_offset $metal2_offset -x_pitch $site_width -y_offset 0 -y_pitch $track_pitch
place_pins -hor_layers Metal3 -ver_layers Metal2
tapcell -distance $tap_distance -tapcell_master tap

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 20.16 -offset 5.04
add_pdn_stripe -grid core -layer Metal5 -width 1.2 -pitch 20.16 -offset 5.04
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PLACEMENT
global_placement -density [expr {$utilisation / 100.0}]
detailed_placement
filler_placement fill
check_placement -verbose
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "tile: core %.2f x %.2f um" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
report_design_area

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/$design.drc -droute_end_iter 64 -or_seed $seed -verbose 1
check_antennas
set violations [router_violations $out/$design.drc]
puts "tile: $violations router violations"

write_db $out/$design.odb
write_def $out/$design.def
if {$violations > 0} {
  error "the router left $violations violations in $design"
}

# TIMING
# Every input is driven as the study drives a cell, through an inv_x1, and every output carries
# eight inv_x1 inputs, a driver's lighter study load. The tile is timed awake: with sleep low,
# OpenSTA drops the arcs whose `when` holds SLEEP high, which are far slower and never switch.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$design.spef
foreach corner $corners {
  read_spef -corner $corner $out/$design.spef
}
set c_inv [get_property [lindex [get_lib_pins -quiet */inv_x1/A] 0] capacitance]
set_driving_cell -lib_cell inv_x1 -pin Y [all_inputs]
set_load [expr {8 * $c_inv}] [all_outputs]
set_case_analysis 0 [get_ports sleep]
foreach corner $corners {
  report_checks -path_delay max -corner $corner -unconstrained -fields {slew cap input_pins} -digits 4 \
    > $out/$design.$corner.timing
}
