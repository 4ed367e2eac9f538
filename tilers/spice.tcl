# SPICE writer for tiled cells

namespace eval spice {}

# Write one subcircuit; each device is a dict of name, pins and model, with w
# and l, l alone, or neither for an instance of another subcircuit
proc spice::write {path name ports devices source {prelude {}}} {
    file mkdir [file dirname $path]
    set lines [list "* $name: written by $source"]
    if {$prelude ne ""} {
        lappend lines {*}[split [string trimright $prelude \n] \n]
    }
    lappend lines ".subckt $name [join $ports]"
    foreach device $devices {
        set line "[dict get $device name] [join [dict get $device pins]] [dict get $device model]"
        if {[dict exists $device w]} {
            append line " W=[dict get $device w] L=[dict get $device l]"
        } elseif {[dict exists $device l]} {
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

# Text of one subcircuit of a netlist, from .subckt to .ends
proc spice::subcircuit {path name} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set block {}
    set inside 0
    foreach line [split [grid::read_file $path] \n] {
        if {!$inside && [string equal -nocase [lrange $line 0 1] [list .subckt $name]]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[string match -nocase ".ends*" $line]} {
                return [join $block \n]
            }
        }
    }
    error "$path holds no subcircuit $name"
}
