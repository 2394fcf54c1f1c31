# run one layout command in batch magic and print its outcome on one line
source [file join [file dirname [info script]] .. .. inlat setup.tcl]
set inlat::layout::build $env(PROBE_BUILD)
if {[catch {uplevel #0 $env(PROBE_SCRIPT)} message]} {
    puts "PROBE ERROR: $message"
} else {
    puts "PROBE OK: $message"
}
quit -noprompt
