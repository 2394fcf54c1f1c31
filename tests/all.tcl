# runs every test file of the folder (this one unless given) in a tclsh
# of its own, as many at once as there are cores, and prints each file's
# output in file order with the totals last
set directory [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set directory [file normalize [lindex $argv 0]]
}
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {![llength $files]} {
    puts "all.tcl: no test file in $directory"
    exit 1
}
set workers [exec nproc]
if {![string is integer -strict $workers] || $workers < 1} {
    puts "all.tcl: nproc gave '$workers', not a count of cores"
    exit 1
}

proc start {file} {
    global outputs running
    set channel [open |[list [info nameofexecutable] $file -verbose e </dev/null 2>@1] r]
    fconfigure $channel -blocking 0
    set outputs($file) ""
    incr running
    fileevent $channel readable [list collect $channel $file]
}

proc collect {channel file} {
    global outputs status running
    append outputs($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($file) [expr {[catch {close $channel}] ? "exited abnormally" : ""}]
    incr running -1
}

set running 0
set queue $files
while {$running > 0 || [llength $queue]} {
    while {$running < $workers && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

# a file that ends without its counts, or exits abnormally with none
# failed, counts as one failure, and a skipped test as a failed one
set passed 0
set failed 0
foreach file $files {
    set name [file tail $file]
    puts -nonewline $outputs($file)
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\$" \
              $outputs($file) -> total file_passed skipped file_failed]} {
        puts "$name: no counts at the end of its output ($status($file))"
        incr failed
        continue
    }
    if {$status($file) ne "" && $file_failed == 0} {
        puts "$name: $status($file) with no test failed"
        incr failed
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped, which count as failed"
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
