source [file join [file dirname [info script]] views.tcl]
source [file join $root block violations.tcl]
set utilisation [expr {[info exists ::env(BLOCK_UTILISATION)] ? $::env(BLOCK_UTILISATION) : 50}]
set site_width 0.46
set row_height 2.38

read_verilog [file join $root block $design.v]
link_design $design

# floorplan
# The core is square within a row, whole rows by whole sites, and its corner
# sits on the 0.46 um by 0.34 um pin grid, so that every li1 pin of every
# row lies on a li1 and a met1 track.
proc cell_area {instances} {
    set area 0.0
    foreach instance $instances {
        set master [$instance getMaster]
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    return $area
}
set block [ord::get_db_block]
set area [cell_area [$block getInsts]]
set core_area [expr {$area / ($utilisation / 100.0)}]
set rows [expr {max(2, round(sqrt($core_area) / $row_height))}]
set sites [expr {int(floor($core_area / ($rows * $row_height) / $site_width))}]
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site inlat7t -core_area [list $margin_x $margin_y $core_x $core_y] \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2

# taps
# tapcell staggers its taps, one every two distances in a row, so a distance
# of 28 sites keeps 56 sites between taps. The end taps hold the 28 sites at
# each row end, where a row narrower than the distance gets no tap at all.
tapcell -distance [expr {28 * $site_width}] -tapcell_master $tap -endcap_master $tap

# power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name block -pins met4
add_pdn_stripe -grid block -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid block -layer met4 -width 1.6 -pitch 13.8 -offset 3.45 -extend_to_boundary
add_pdn_connect -grid block -layers {met1 met4}
pdngen

# placement
global_placement -density [expr {min(1.0, $utilisation / 100.0 + 0.1)}]
detailed_placement
# A gap of one to three sites would leave the n-wells of its neighbours 0.08
# to 1.00 um apart, under the 1.27 um rule, so the tap fills every gap.
filler_placement $tap
check_placement -verbose

# routing
set_routing_layers -signal met1-met5 -clock met1-met5
global_route -congestion_report_file [file join $output congestion.rpt]
set report [file join $output route.drc]
file delete $report
detailed_route -output_drc $report -or_seed 1 -verbose 1

write_db [file join $output $design.odb]
write_def [file join $output $design.def]

# summary
set taps 0
set ends 0
set fillers 0
set kinds {}
set logic {}
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    if {$master ne $tap} {
        dict incr kinds $master
        lappend logic $instance
    } elseif {[string match TAP_* [$instance getName]]} {
        incr taps
    } elseif {[string match PHY_* [$instance getName]]} {
        incr ends
    } else {
        incr fillers
    }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_width [ord::dbu_to_microns [$core dx]]
set core_height [ord::dbu_to_microns [$core dy]]
set violations [route_violations $report]

set handle [open [file join $output $design.summary] w]
puts $handle [format "die            %.2f x %.2f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
puts $handle [format "core           %.2f x %.2f um, %d rows of %d sites" $core_width $core_height $rows $sites]
puts $handle [format "utilisation    %.1f%% (cells other than taps over the core)" [expr {100.0 * [cell_area $logic] / ($core_width * $core_height)}]]
dict for {master count} [lsort -stride 2 -index 0 $kinds] {
    puts $handle [format "%-14s %d" $master $count]
}
puts $handle [format "%-14s %d as tapcells, %d as end taps, %d as filler" $tap $taps $ends $fillers]
puts $handle "violations     $violations"
close $handle
report_wire_length -summary -detailed_route

if {$violations > 0} {
    fail "detailed routing left $violations violations (see $report)"
}
