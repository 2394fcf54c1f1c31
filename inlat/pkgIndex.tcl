package ifneeded inlat 0.1 [list apply {{directory} {
    source [file join $directory template.tcl]
    source [file join $directory tiler.tcl]
    if {[info commands magic::paint] ne ""} {
        source [file join $directory layout.tcl]
        source [file join $directory flop.tcl]
    }
    package provide inlat 0.1
}} $dir]
