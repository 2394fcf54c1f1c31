# two read drivers, the second upside down, joined by met1 from the first's
# Z to the second's A; A and the join run side by side for 19 um, and Y has a
# met1 plate of 20 um by 3 um. With INLAT_WIRES set to 0 the parent holds
# only its two labels on the leaves' own pins.
set folder $env(INLAT_FOLDER)
set wires [expr {[info exists env(INLAT_WIRES)] ? $env(INLAT_WIRES) : 1}]
addpath $folder
load inlat__rdrv_1
cellname create inlat_case_pair
load inlat_case_pair

proc um {args} {
    return [lmap value $args {format %.3fum $value}]
}
proc shape {layer x0 y0 x1 y1} {
    box values {*}[um $x0 $y0 $x1 $y1]
    paint $layer
}
proc via {x y} {
    shape mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

box values {*}[um 0 0 0 0]
getcell inlat__rdrv_1
identify first
select clear
box values {*}[um 4.6 0 4.6 0]
getcell inlat__rdrv_1
upsidedown
identify second
select clear

if {$wires} {
# the join, first/Z (2.07, 0.51) to second/A, which the flip puts at (6.21, 0.51)
via 2.07 0.51
via 6.21 0.51
shape metal1 -19 0.44 6.21 0.58

# A from the first's pin (1.61, 1.87), down beside the join
via 1.61 1.87
shape metal1 -1 1.80 1.61 1.94
shape metal1 -1.14 0.78 -1 1.94
shape metal1 -19 0.78 -1 0.92

# Y at the second's Z, which the flip puts at (6.67, 1.87), with its plate
via 6.67 1.87
shape metal1 6.67 1.80 8 1.94
shape metal1 8 0 28 3
}

shape locali 1.525 1.785 1.695 1.955
label A c locali
shape locali 6.585 1.785 6.755 1.955
label Y c locali

select top cell
port makeall
save [file join $folder inlat_case_pair.mag]
quit -noprompt
