package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases readback]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests readback]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file mkdir $scratch

source [file join $root tests bench.tcl]

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc write_binary {path data} {
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# GDS of a case, written by tests/gds_case.py
proc case_gds {name} {
    global root python cases scratch
    set path [file join $scratch $name.gds]
    exec $python [file join $root tests gds_case.py] [file join $cases $name.case] $path
    return $path
}

# exit status and the output lines of an audit, with the scratch folder and
# the case folder left out of paths
proc audit {args} {
    global root python scratch cases
    lassign [run_command $python [file join $root inlat gds_audit.py] {*}$args] status output
    set output [string map [list $scratch/ "" $cases/ ""] $output]
    return [list $status {*}[split [string trim $output] \n]]
}

proc digest {args} {
    return [audit digest {*}[lmap name $args {case_gds $name}]]
}

proc labels {name args} {
    global cases
    return [audit labels --symbols [file join $cases symbols] {*}$args [case_gds $name]]
}

# a read-back of the cases in a fresh magic with the given flatglob
# patterns, judged by the scan
proc readback {name files patterns} {
    global root rcfile scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    set ::env(INLAT_READ) [lmap file $files {case_gds $file}]
    set ::env(INLAT_TOP) inlat_case_top
    set ::env(INLAT_FOLDER) $folder
    set ::env(INLAT_FLATGLOB) $patterns
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root mk readback.tcl] </dev/null >& $folder.log} problem]
    foreach key {INLAT_READ INLAT_TOP INLAT_FOLDER INLAT_FLATGLOB} {
        unset ::env($key)
    }
    if {$failed} {
        error "magic did not run: $problem"
    }
    return [audit scan --log $folder.log --folder $folder --top inlat_case_top --leaves inlat_case_leaf]
}

# the scan of a committed log over a folder holding only the top cell
proc scan_log {log} {
    global cases scratch
    set folder [file join $scratch scan_$log]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder inlat_case_top.mag] "magic\ntech sky130A\n<< end >>\n"
    return [audit scan --log [file join $cases $log.log] --folder $folder --top inlat_case_top --leaves inlat_case_leaf]
}

# digest audit
test readback-digest-same "one name with the same contents in two files, written in other orders, passes" -body {
    digest same_first same_second
} -result {0 {digest: pass, 3 structures under 2 names in 2 files}}
test readback-digest-same-swapped "the same files in the other order pass" -body {
    digest same_second same_first
} -result {0 {digest: pass, 3 structures under 2 names in 2 files}}
test readback-digest-different "one name with different contents fails, naming both files" -body {
    digest same_first different
} -result {1 {digest: inlat_case_leaf has two contents: 9ad1b78f68b9d8d8 in same_first.gds (structure 1) and 5fb3aeceb1c3f95a in different.gds (structure 1)} {digest: FAIL, 1 of 1 names carry more than one content}}
test readback-digest-different-swapped "the different contents fail in the other order of the files" -body {
    digest different same_first
} -result {1 {digest: inlat_case_leaf has two contents: 5fb3aeceb1c3f95a in different.gds (structure 1) and 9ad1b78f68b9d8d8 in same_first.gds (structure 1)} {digest: FAIL, 1 of 1 names carry more than one content}}
test readback-digest-moved "a shape moved by one database unit fails" -body {
    lindex [digest same_first moved] 0
} -result 1
test readback-digest-twice "two contents under one name in one file fail" -body {
    digest twice
} -result {1 {digest: inlat_case_leaf has two contents: a845f6eed7b1592f in twice.gds (structure 1) and addcb74433a41818 in twice.gds (structure 2)} {digest: FAIL, 1 of 1 names carry more than one content}}
test readback-digest-list "every structure of every file is listed" -body {
    set list [file join $scratch digests]
    audit digest --list $list [case_gds same_first] [case_gds same_second]
    lmap line [split [string trim [read_text $list]] \n] {lrange $line 0 2}
} -result {{inlat_case_leaf 9ad1b78f68b9d8d8 3} {inlat_case_other ad4600485bc0fe9f 1} {inlat_case_leaf 9ad1b78f68b9d8d8 3}}
test readback-digest-missing "a missing file fails" -body {
    audit digest [file join $scratch none.gds]
} -result {1 {digest: FAIL, none.gds: no such file}}
test readback-digest-not-gds "a file that is not GDS fails" -body {
    audit digest [file join $cases twice.case]
} -result {1 {digest: FAIL, twice.case: not a GDS file (no HEADER record at its start)}}
test readback-digest-cut "a file cut short fails" -body {
    set path [file join $scratch cut.gds]
    set data [read_binary [case_gds same_first]]
    write_binary $path [string range $data 0 [expr {[string length $data] - 9}]]
    audit digest $path
} -result {1 {digest: FAIL, cut.gds: cut short at byte 298 before ENDLIB}}

# label audit
test readback-labels-port "labels that are ports pass, and a via cell is no leaf" -body {
    labels library --skip {$$*$$}
} -result {0 {labels: pass, 2 labels in 1 leaves}}
test readback-labels-inner "a label that is not a port fails with its leaf, text and place" -body {
    labels label_inner
} -result {1 {labels: inlat_case_leaf: label n1 on 67/5 at (0.500, 0.250) um is not a port of symbols/inlat_case_leaf/inlat_case_leaf.sym} {labels: FAIL, 1 problems}}
test readback-labels-no-symbol "a leaf with no symbol fails" -body {
    labels orphan
} -result {1 {labels: inlat_case_orphan has no symbol symbols/inlat_case_orphan/inlat_case_orphan.sym} {labels: FAIL, 1 problems}}
test readback-labels-via-unskipped "a via cell that is not skipped is a leaf with no symbol" -body {
    lindex [labels library] 1
} -result {labels: $$li_m1$$ has no symbol symbols/$$li_m1$$/$$li_m1$$.sym}
test readback-labels-missing "a missing file fails" -body {
    audit labels --symbols [file join $cases symbols] [file join $scratch none.gds]
} -result {1 {labels: FAIL, none.gds: no such file}}

# read-back in magic
test readback-read "the library and the core read back with every via cell flattened" -body {
    readback read {library core} {$$*$$}
} -result {0 {scan: pass, 2 cells (1 leaves, 0 rows and the core), 1 copies skipped as existing leaves}}
test readback-read-flat "the core's own via cell is flattened too, although the library read it first" -body {
    regexp {use \$\$} [read_text [file join $scratch read inlat_case_top.mag]]
} -result 0
test readback-read-wrong-pattern "a via cell left by a pattern that does not match it fails" -body {
    readback wrong_pattern {library core} {via_*}
} -result {1 {scan: $$li_m1$$ is not a leaf but was skipped as existing: Note:  cell $$li_m1$$ already existed before reading GDS.} {scan: cell $$li_m1$$ is not a leaf, a row or the core} {scan: FAIL}}
test readback-read-duplicate "two leaves of one name in the library finish the read and fail the scan" -body {
    readback duplicate {duplicate_library core} {$$*$$}
} -result {1 {scan: Error while reading cell "inlat_case_leaf" (byte position 470): Cell "inlat_case_leaf" was already defined in this file.} {scan: Error while reading cell "inlat_case_leaf" (byte position 470): Ignoring duplicate definition} {scan: FAIL}}
test readback-read-duplicate-kept "the first of the two leaves is the one kept" -body {
    regexp {<< locali >>\nrect 0 0 200 50\n<<} [read_text [file join $scratch duplicate inlat_case_leaf.mag]]
} -result 1

# scan of committed logs
test readback-scan-log "a finished read with the settings passes" -body {
    scan_log finished
} -result {0 {scan: pass, 1 cells (0 leaves, 0 rows and the core), 1 copies skipped as existing leaves}}
test readback-scan-unfinished "a read that did not finish fails" -body {
    scan_log unfinished
} -result {1 {scan: the read did not finish} {scan: FAIL}}
test readback-scan-ordering "a read under gds ordering fails" -body {
    scan_log ordering
} -result {1 {scan: gds ordering was not off: readback settings: noduplicates=1 ordering=1 flatglob=$$*$$} {scan: FAIL}}
test readback-scan-skipped-top "the core skipped as existing fails" -body {
    scan_log skipped_top
} -result {1 {scan: inlat_case_top is not a leaf but was skipped as existing: Note:  cell inlat_case_top already existed before reading GDS.} {scan: FAIL}}
test readback-scan-missing "a missing log fails" -body {
    scan_log none
} -result {1 {scan: FAIL, none.log: no such file}}

unset cases python scratch rcfile
cleanupTests
