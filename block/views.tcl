set root [file normalize [file join [file dirname [info script]] ..]]
set design inlat_cells_block
set output [expr {[info exists ::env(BLOCK_OUTPUT)] ? $::env(BLOCK_OUTPUT) : [file join $root build block]}]
set tap inlat__tap_1
set cells [list inlat__latch_1 inlat__rdrv_1 inlat__pgen_1 inlat__dfxtp_1 inlat__dfxtp_2 $tap]
file mkdir $output

proc fail {message} {
    puts stderr "[file tail [info script]]: $message"
    exit 1
}

# views
read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $root lef inlat7t.lef]
foreach cell $cells {
    read_lef [file join $root build lef $cell.lef]
}
read_liberty [file join $root lib inlat__tt_025C_1v80.lib]
