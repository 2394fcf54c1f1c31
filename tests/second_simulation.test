package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases second]
foreach part {template characterise verilog interpolation second} {
    source [file join $root inlat $part.tcl]
}
set pending [file join $cases pending]

proc row {name ok} {
    return [dict create name $name stated 1.0 measured [expr {$ok ? 1.0 : 3.0}] unit ns tolerance "factor 1.5" ok $ok]
}

# the pending list
test second-verdict-pass "rows that pass and are not listed pass" -body {
    inlat::second::verdict [list [row disable_cell_fall_tt 1] [row pulse_wp_tt 1]] $pending
} -result pass
test second-verdict-listed "a failing row on the list stands as a miss" -body {
    inlat::second::verdict [list [row disable_cell_rise_tt 0] [row pulse_wp_tt 1]] $pending
} -result {1 listed}
test second-verdict-pattern "rows listed by a pattern stand as misses" -body {
    inlat::second::verdict [list [row leakage_CLK_D_Q_ss 0] [row leakage_CLK_notD_Q_ss 0]] $pending
} -result {2 listed}
test second-verdict-unlisted "a failing row that is not listed fails" -body {
    inlat::second::verdict [list [row pulse_wp_tt 0]] $pending
} -returnCodes error -match glob -result {miss pulse_wp_tt * is not on the pending list}
test second-verdict-pattern-other "a pattern covers only the rows that it matches" -body {
    inlat::second::verdict [list [row leakage_CLK_D_Q_tt 0]] $pending
} -returnCodes error -match glob -result {miss leakage_CLK_D_Q_tt * is not on the pending list}
test second-verdict-stale "a listed row that passes must leave the list" -body {
    inlat::second::verdict [list [row disable_cell_rise_tt 1]] $pending
} -returnCodes error -result {disable_cell_rise_tt passes, so plan:miss:disable_cell_rise_tt must leave the pending list}
test second-verdict-no-list "a missing pending list fails" -body {
    inlat::second::verdict [list [row pulse_wp_tt 1]] [file join $cases absent]
} -returnCodes error -match glob -result {*absent is missing or unreadable}

# comparisons
test second-factor-zero "a zero against a figure fails" -body {
    lindex [inlat::second::by_factor 0 0.5 1.5] 0
} -result 0
test second-factor-none "a factor of 1 allows nothing and is refused" -body {
    inlat::second::by_factor 1 1 1
} -returnCodes error -result {a factor of 1 allows nothing}
test second-factor-garbled "a garbled figure fails" -body {
    inlat::second::by_factor 1 1.0x 1.5
} -returnCodes error -result {measured figure is '1.0x', not a number}
test second-share-floor "2 ps off a 10 ps figure holds on the floor" -body {
    lindex [inlat::second::by_share 0.012 0.010 0.05 0.002] 0
} -result 1
test second-share-past-floor "2.1 ps off fails" -body {
    lindex [inlat::second::by_share 0.0121 0.010 0.05 0.002] 0
} -result 0

# deck output
test second-figures-measure "a failed measure fails" -body {
    inlat::second::figures "figure low_delay \n" {low_delay} case
} -returnCodes error -result {case: the measure of low_delay failed}
test second-figures-twice "a figure given twice fails" -body {
    inlat::second::figures "figure low_delay 1e-11\nfigure low_delay 2e-11\n" {low_delay} case
} -returnCodes error -result {case: low_delay twice}
test second-figures-nan "a NaN fails" -body {
    inlat::second::figures "figure low_delay nan\n" {low_delay} case
} -returnCodes error -result {case: low_delay is 'nan', not a number}
test second-figures-error "a missing figure names ngspice's error" -body {
    inlat::second::figures "Error: no such vector low_off\n" {low_delay} case
} -returnCodes error -result {case: no low_delay (Error: no such vector low_off)}

cleanupTests
