# Shared test helpers

package require tcltest
package require fileutil
namespace import ::tcltest::*
configure -verbose {start pass fail error}

set ::root [file dirname [file dirname [file normalize [info script]]]]
cd $::root

# Run a script in Magic through the launcher: a list of exit status and output
proc run_magic {script args} {
    set status [catch {exec [info nameofexecutable] tilers/magic.tcl $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Values printed under one name, in order
proc printed {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc scratch {} {
    return [fileutil::maketempdir -prefix arutile]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Tiler calls of some scripts, read by running them with stand-in tilers:
# a dict of set name to its tiler, parameters and file
proc tiler_calls {paths} {
    set found {}
    foreach path $paths {
        set child [interp create -safe]
        $child eval {
            set ::calls {}
            foreach tiler {pair latch_pair mirror resistor_pair ptap_ring dnwell_ring chain cap_pair} {
                namespace eval $tiler {}
                proc ${tiler}::build {name args} "lappend ::calls \[list $tiler \$name \$args\]"
            }
        }
        $child eval [read_text $path]
        foreach call [$child eval {set ::calls}] {
            lassign $call tiler name params
            if {[dict exists $found $name]} {
                error "$path tiles $name a second time"
            }
            dict set found $name [dict create tiler $tiler params $params file $path]
        }
        interp delete $child
    }
    return $found
}

proc primitive_parameters {} {
    return [tiler_calls [lsort [glob primitives/*.tcl]]]
}

proc sweep_parameters {} {
    return [tiler_calls sweep/sets.tcl]
}
