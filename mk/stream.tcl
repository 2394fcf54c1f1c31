source [file join [file dirname [info script]] .. inlat setup.tcl]

set build $inlat::layout::build
addpath [file join $build mag]
inlat::tiler::stream $env(INLAT_TOP) $env(INLAT_LEAVES) [file join $build readback]
quit -noprompt
