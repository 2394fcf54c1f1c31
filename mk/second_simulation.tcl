# compares the Liberty figures that the sign-off does not simulate with
# second simulations of their own, at tt and ss; exits 1 when a figure
# misses and is not on the pending list
#
#   tclsh mk/second_simulation.tcl [LIBRARY_FOLDER]

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {template characterise verilog interpolation second second_disable second_pulse second_leakage second_energy} {
    source [file join $root inlat $part.tcl]
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lib]}]
set work [file join $root build second]
set corners [inlat::second::corners $root]
set comparisons {
    disable {tt_025C_1v80 ss_100C_1v60}
    pulse {tt_025C_1v80 ss_100C_1v60}
    leakage {tt_025C_1v80 ss_100C_1v60}
    energy {tt_025C_1v80}
}

set failed 0
foreach {kind corner_names} $comparisons {
    foreach corner_name $corner_names {
        set path [file join $folder inlat__$corner_name.lib]
        if {[catch {
            set library [inlat::verilog::read_liberty $path]
            set rows [inlat::second::${kind}::compare $root $library $corner_name [dict get $corners $corner_name] \
                          [file join $work $kind $corner_name]]
            foreach row $rows {
                puts [inlat::second::line $row]
            }
            inlat::second::verdict $rows [file join $root signoff pending]
        } message]} {
            puts "second: $kind at $corner_name: $message"
            incr failed
        }
    }
}
puts "second: [expr {$failed ? "$failed comparisons failed" : "every comparison passes or stands as a listed miss"}]"
exit [expr {$failed > 0}]
