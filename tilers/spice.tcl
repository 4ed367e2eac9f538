# SPICE writer for tiled cells

namespace eval spice {}

# Write one subcircuit; each device is a dict of name, pins, model, and w and l or l alone
proc spice::write {path name ports devices source} {
    file mkdir [file dirname $path]
    set lines [list "* $name: written by $source" ".subckt $name [join $ports]"]
    foreach device $devices {
        set line "[dict get $device name] [join [dict get $device pins]] [dict get $device model]"
        if {[dict exists $device w]} {
            append line " W=[dict get $device w] L=[dict get $device l]"
        } else {
            append line " l=[dict get $device l]"
        }
        lappend lines $line
    }
    lappend lines ".ends $name" ""
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "arutile: wrote $path"
}
