source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__tap_1 1 {CORE WELLTAP}

# both tap diffusions sit at least 0.125 um inside the implant that the frame
# exchanges over them

# substrate tie to VGND
shape psubdiff 0.145 0.315 0.315 0.735
cut psubdiffcont 0.23 0.525
shape locali 0.145 0 0.315 0.69

# well tie to VPWR
shape nsubdiff 0.145 1.605 0.315 2.025
cut nsubdiffcont 0.23 1.815
shape locali 0.145 1.65 0.315 2.38

inlat::layout::finish
