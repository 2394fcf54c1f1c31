namespace eval inlat::characterise {
    # thresholds of the library, as shares of VDD
    variable input_threshold 0.5
    variable output_threshold 0.5
    variable slew_lower 0.2
    variable slew_upper 0.8
    variable slew_derate 1.0

    # table indices: input slews in ns, loads in pF
    variable slews {0.01 0.02 0.04 0.08 0.16 0.32 0.64 1.2}
    variable loads {0.0005 0.0012 0.0025 0.005 0.01 0.02 0.04 0.08}
    variable constraint_slews {0.02 0.05 0.12 0.3 0.6}

    # constraint searches: steps of bisection and the window searched, in
    # ns; each point but the first of a table starts from a guess from the
    # points found before it, in a bracket of this many steps of the window's
    # finest grid, unless search_guess is 0
    variable search_steps 10
    variable search_window {-0.5 1.0}
    variable bracket_width 2
    variable search_guess 1

    # the supplies that a cell's ports may name, and the rail that each body
    # pin is tied to, as the row ties it, so that body currents count in the
    # supply's energy and leakage
    variable supplies {VPWR vdd VGND 0}
    variable bodies {VPB VPWR VNB VGND}

    variable cell_keys {pins arcs latch ff complement leakage stops quiet off loads}
    variable arc_kinds {combinational three_state_enable three_state_disable edge pulse setup hold width}
}

proc inlat::characterise::fail {message} {
    return -code error -errorcode {INLAT CHARACTERISE} $message
}

# corners

# the [[corner]] tables of a sign-off limits file
proc inlat::characterise::read_corners {path} {
    set text [inlat::template::read_text $path "limits file"]
    set corners [dict create]
    foreach block [lrange [regexp -all -inline -line -indices {^\[\[corner\]\]\s*$} $text] 0 end] {
        lassign $block start end
        set rest [string range $text [expr {$end + 1}] end]
        if {[regexp -indices -line {^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        set corner [dict create res typ cap typ]
        foreach {- key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $rest] {
            dict set corner $key [string trim $value \"]
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a \[\[corner\]\] has no $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        fail "$path holds no \[\[corner\]\]"
    }
    return $corners
}

# the model cards of the kit's combined library for a corner, with the
# passive corners swapped in as the kit pairs them with typical devices only
proc inlat::characterise::models {corner} {
    global env
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [section [file join $folder sky130.lib.spice] [dict get $corner process]]
    set text [join $lines \n]
    if {[dict get $corner res] ne "typ"} {
        set text [string map [list res_nom res_[dict get $corner res] cap_nom cap_[dict get $corner cap] \
                                  res_typical__cap_typical res_[dict get $corner res]__cap_[dict get $corner cap]] $text]
    }
    return $text
}

proc inlat::characterise::section {path name} {
    set text [inlat::template::read_text $path "model library"]
    if {![regexp -line -indices "^\\.lib $name\[ \t\]*\$" $text found]} {
        fail "$path has no section $name"
    }
    set body [string range $text [expr {[lindex $found 1] + 1}] end]
    set body [string range $body 0 [expr {[string first "\n.endl" $body] - 1}]]
    set lines {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[section [file join [file dirname $path] [string trim [lindex $words 1] "\"'"]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [string trim [lindex $words 1] "\"'"]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# cell descriptions

proc inlat::characterise::read_cell {path} {
    variable cell_keys
    variable arc_kinds
    set text [inlat::template::read_text $path "cell description"]
    set body [regsub -all -line {^\s*#.*$} $text {}]
    if {[catch {dict size $body}]} {
        fail "$path is not a list of keys and values"
    }
    dict for {key value} $body {
        if {$key ni $cell_keys} {
            fail "$path: unknown key $key"
        }
    }
    if {![dict exists $body pins]} {
        fail "$path has no pins"
    }
    foreach {pin spec} [dict get $body pins] {
        if {[lindex $spec 0] ni {input output}} {
            fail "$path: pin $pin is neither input nor output"
        }
    }
    if {[dict exists $body stops]} {
        if {![dict exists $body latch] && ![dict exists $body ff]} {
            fail "$path: stops are for a latch or flop, which holds a state"
        }
        set states {}
        if {[dict exists $body leakage]} {
            foreach state [dict get $body leakage] {
                lappend states [lindex $state 0]
            }
        }
        foreach stop [dict get $body stops] {
            lassign $stop when length average
            if {$when ni $states} {
                fail "$path: stop of '$when', which is no leakage state"
            }
            if {![string is double -strict $length] || ![string is double -strict $average]
                    || $average <= 0 || $average > $length} {
                fail "$path: stop of '$when' is not a length and a shorter average in ns"
            }
        }
    }
    if {[dict exists $body arcs]} {
        foreach arc [dict get $body arcs] {
            if {[lindex $arc 0] ni $arc_kinds} {
                fail "$path: '$arc' is no arc"
            }
        }
    }
    return $body
}

proc inlat::characterise::pins {cell direction} {
    set found {}
    foreach {pin spec} [dict get $cell pins] {
        if {[lindex $spec 0] eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

# ports of a subcircuit in an extracted netlist
proc inlat::characterise::ports {netlist name} {
    if {![file exists $netlist]} {
        fail "no netlist $netlist; run signoff extract first"
    }
    return [lindex [inlat::template::subckt $netlist $name] 0]
}

# nets of a subcircuit that are no port
proc inlat::characterise::inner_nodes {netlist name} {
    set ports [ports $netlist $name]
    set text [inlat::template::read_text $netlist netlist]
    set nodes {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> drain gate source body]} {
            continue
        }
        foreach net [list $drain $gate $source] {
            if {$net ni $ports && $net ni $nodes} {
                lappend nodes $net
            }
        }
    }
    return [lsort $nodes]
}

# stimulus

# a rail-to-rail ramp that takes the given slew between the slew thresholds
proc inlat::characterise::ramp {slew} {
    variable slew_lower
    variable slew_upper
    variable slew_derate
    return [expr {$slew * $slew_derate / ($slew_upper - $slew_lower)}]
}

# a time on the picosecond grid: ngspice 45 can stop a transient with
# "timestep too small" at a PWL corner that lies a rounding error off its
# own steps, which whole picoseconds avoid
proc inlat::characterise::instant {time} {
    return [format %.9g [expr {round($time * 1e12) * 1e-12}]]
}

# PWL points of a pin that starts at level and flips at each of times,
# each flip a straight ramp whose middle is at the given time; a time that
# is an expression of the search offset stands as the ngspice vectors
# edgeNa and edgeNb that pwl_lets sets, N its place in times
proc inlat::characterise::pwl {level times ramp vdd {stop 1.0}} {
    set points [list 0 [expr {$level * $vdd}]]
    set index 0
    foreach time $times {
        if {[string is double -strict $time]} {
            set start [instant [expr {$time - $ramp / 2.0}]]
            set end [instant [expr {$time + $ramp / 2.0}]]
        } else {
            set start "\$&edge${index}a"
            set end "\$&edge${index}b"
        }
        lappend points $start [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points $end [expr {$level * $vdd}]
        incr index
    }
    lappend points [instant $stop] [expr {$level * $vdd}]
    return $points
}

# deck

proc inlat::characterise::deck {name title corner netlist body} {
    variable supplies
    variable bodies
    set ports [ports $netlist $name]
    set vdd [dict get $corner vdd]
    # the integration and tolerances of the sign-off's own decks, without
    # which fast edges come out some picoseconds slow
    set lines [list "* $title" [models $corner] ".include $netlist" ".temp [dict get $corner temp]" ".param vdd=$vdd" \
                   ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=[format %.6g [expr {$vdd * 1e-9}]]"]
    set nets {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            set level [dict get $supplies $port]
            if {$level eq "vdd"} {
                lappend lines "v_$port $port 0 $vdd"
            } else {
                lappend lines "v_$port $port 0 0"
            }
        }
        if {[dict exists $bodies $port]} {
            set rail [dict get $bodies $port]
            if {$rail ni $ports} {
                fail "$name has $port but no $rail to tie it to"
            }
            lappend nets $rail
        } else {
            lappend nets $port
        }
    }
    lappend lines "x1 $nets $name" $body ".end"
    return [join $lines \n]\n
}

# runs

# a run folder holding one deck
proc inlat::characterise::prepare {folder text} {
    file mkdir $folder
    write [file join $folder deck.sp] $text
    write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    return $folder
}

proc inlat::characterise::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs the decks of jobs (name folder) at most workers at a time; gives a
# dict of name to its output, and fails when a run fails
proc inlat::characterise::pool {jobs workers} {
    variable queue $jobs
    variable running 0
    variable outputs
    variable failures
    array unset outputs
    array unset failures
    while {$running > 0 || [llength $queue]} {
        while {$running < $workers && [llength $queue]} {
            start_next
        }
        vwait [namespace current]::running
    }
    if {[array size failures]} {
        set messages {}
        foreach name [lsort [array names failures]] {
            lappend messages "$name: $failures($name)"
        }
        fail [join $messages \n]
    }
    return [array get outputs]
}

proc inlat::characterise::start_next {} {
    variable queue
    variable running
    variable outputs
    lassign [lindex $queue 0] name folder
    set queue [lrange $queue 1 end]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b deck.sp </dev/null 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set outputs($name) ""
    incr running
    fileevent $channel readable [list [namespace current]::collect $channel $name]
}

proc inlat::characterise::collect {channel name} {
    variable running
    variable outputs
    variable failures
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set failures($name) "ngspice failed: [lindex [split [string trim $message] \n] end]"
    }
    incr running -1
}

# results: "point I J KEY VALUE ..." lines, every key of keys at every
# point, finite numbers only
proc inlat::characterise::parse {log rows columns keys what} {
    set points [dict create]
    foreach line [split $log \n] {
        if {![regexp {^point\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - row column
        if {![string is integer -strict $row] || ![string is integer -strict $column]} {
            fail "$what: garbled line '$line'"
        }
        set index 3
        while {$index < [llength $words]} {
            set key [lindex $words $index]
            if {$key ni $keys} {
                fail "$what: garbled line '$line'"
            }
            set value [lindex $words [expr {$index + 1}]]
            if {$value eq "" || $value in $keys} {
                fail "$what: point $row $column: the measure of $key failed"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$what: point $row $column: $key is '$value', not a number"
            }
            dict set points $row $column $key $value
            incr index 2
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach key $keys {
                if {![dict exists $points $row $column $key]} {
                    set error [lindex [regexp -all -inline -line -nocase {^.*error.*$} $log] 0]
                    fail "$what: point $row $column has no $key[expr {$error ne "" ? " ($error)" : ""}]"
                }
            }
        }
    }
    return $points
}

# a table of key over rows and columns, in the unit given by scale
proc inlat::characterise::table {points rows columns key {scale 1.0}} {
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [format %.6g [expr {[dict get $points $row $column $key] * $scale}]]
        }
        lappend values $line
    }
    return $values
}

# the slowest of several tables, entry by entry
proc inlat::characterise::slowest {tables} {
    if {![llength $tables]} {
        fail "no table to take the slowest of"
    }
    set result [lindex $tables 0]
    foreach other [lrange $tables 1 end] {
        if {[llength $other] != [llength $result]} {
            fail "tables of unequal size"
        }
        set merged {}
        foreach line $result next $other {
            set row {}
            foreach a $line b $next {
                lappend row [expr {max($a, $b)}]
            }
            lappend merged $row
        }
        set result $merged
    }
    return $result
}
