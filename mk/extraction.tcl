# hierarchical and flat extraction of a read-back cell, with each cell's
# feedback in a file of its own
set folder $env(INLAT_FOLDER)
set top $env(INLAT_TOP)
set out $env(INLAT_OUT)
set flat ${top}_flat

file mkdir [file join $out feedback]
file delete {*}[glob -nocomplain -directory $out *.ext *.spice] {*}[glob -nocomplain -directory [file join $out feedback] *]
addpath $folder
load $top
select top cell
expand
select clear
extract path $out
extract no resistance

# children before parents, so that each cell is extracted once and alone;
# feedback survives load, so it is cleared before every cell
proc below {cell} {
    set order {}
    foreach child [cellname list children $cell] {
        foreach name [below $child] {
            if {$name ni $order} {
                lappend order $name
            }
        }
    }
    lappend order $cell
    return $order
}

proc extract_alone {cell out} {
    load $cell
    feedback clear
    select top cell
    extract cell [file join $out $cell]
    feedback save [file join $out feedback $cell.feedback]
    puts "extraction: $cell [feedback count] feedback entries"
}

proc netlists {cell name out hierarchy} {
    load $cell
    ext2spice format spice3
    ext2spice hierarchy $hierarchy
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -p $out -o [file join $out $name.spice]
    ext2spice cthresh 0
    ext2spice -p $out -o [file join $out ${name}_c.spice]
}

foreach cell [below $top] {
    extract_alone $cell $out
}
netlists $top ${top}_hier $out on

# the same .ext files once more as one netlist, which carries every cell's
# own and every parent's coupling for the capacitance study
netlists $top ${top}_hoff $out off

flatten -dotoplabels $flat
extract_alone $flat $out
netlists $flat ${top}_flat $out off
puts "extraction finished"
quit -noprompt
