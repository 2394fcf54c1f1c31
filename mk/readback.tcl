# the read goes on whatever it meets, and gds_audit.py scan judges its log
# and the cells saved
set files $env(INLAT_READ)
set top $env(INLAT_TOP)
set folder $env(INLAT_FOLDER)
set patterns $env(INLAT_FLATGLOB)

gds flatglob none
foreach pattern $patterns {
    gds flatglob $pattern
}
gds noduplicates true
gds ordering false
puts "readback settings: noduplicates=[gds noduplicates] ordering=[gds ordering] flatglob=[join [gds flatglob] ,]"

file mkdir $folder
file delete {*}[glob -nocomplain -directory $folder *.mag]
foreach path $files {
    gds read $path

    # flatglob flattens only a cell new to the read, so a via cell kept from
    # one file would stay a cell in the next; drop those no cell uses
    foreach cell [cellname list allcells] {
        foreach pattern $patterns {
            if {[string match $pattern $cell] && [cellname list parents $cell] eq ""} {
                cellname delete $cell
                break
            }
        }
    }
}

# the cells under the top one, each once
if {$top ni [cellname list allcells]} {
    puts "readback: no cell $top was read"
    quit -noprompt
}
set cells [list $top]
for {set index 0} {$index < [llength $cells]} {incr index} {
    foreach child [cellname list children [lindex $cells $index]] {
        if {$child ni $cells} {
            lappend cells $child
        }
    }
}
foreach cell $cells {
    load $cell
    save [file join $folder $cell]
}
puts "readback finished: [llength $cells] cells saved in $folder"
quit -noprompt
