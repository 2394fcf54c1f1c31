set inlat_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $inlat_root inlat]
package require inlat
set inlat::layout::build [file join $inlat_root build]

# short names for cell scripts; magic owns paint and contact
interp alias {} shape {} inlat::layout::paint
interp alias {} cut {} inlat::layout::contact
