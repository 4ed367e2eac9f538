# P-tap rings, extracted on their own since the sign-off's LVS refuses them

source [file join [file dirname [info script]] helpers.tcl]

# Judge an extracted ring: its only port is vss and it holds no device
proc ring_verdict {path} {
    if {![file isfile $path]} {
        error "no extracted ring $path"
    }
    set ports {}
    set devices {}
    set subckt 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[regexp {^\.subckt \S+ ?(.*)$} $line -> ports]} {
            incr subckt
        } elseif {[regexp -nocase {^[xmrcdq]} $line]} {
            lappend devices [lindex $line 0]
        } elseif {![string match ".ends*" $line]} {
            error "unread line in $path: $line"
        }
    }
    if {$subckt != 1} {
        error "$path holds $subckt subcircuits"
    }
    if {$ports ne "vss"} {
        return [list fail "ports are '$ports', not vss alone"]
    }
    if {[llength $devices]} {
        return [list fail "holds devices [join $devices {, }]"]
    }
    return [list pass "one net, vss, and no device"]
}

set rings [lmap path [lsort [glob -nocomplain build/mag/ptap_ring_*.mag]] { file rootname [file tail $path] }]
set out [scratch]
lassign [run_magic checks/ring_net.tcl ARUTILE_OUT=$out "ARUTILE_CELLS=$rings"] status output

# the rings of the primitives and of the sweep
set listed [lsort [dict keys [dict filter [dict merge [primitive_parameters] [sweep_parameters]] script {name entry} {
    expr {[dict get $entry tiler] eq "ptap_ring"}
}]]]

test ring-0 {every listed ring was built and extracted} -body {
    list [expr {$rings eq $listed}] [llength $rings] $status
} -result [list 1 [llength $listed] 0]

foreach ring $rings {
    test ring-$ring "$ring extracts to vss alone" -body {
        set verdict [ring_verdict [file join $out $ring.spice]]
        puts "  $ring: [lindex $verdict 1]"
        lindex $verdict 0
    } -result pass
}

test ring-device {a ring netlist with a device fails} -body {
    ring_verdict tests/cases/ring_with_device.spice
} -result {fail {holds devices XD0}}

test ring-ports {a ring netlist with a second port fails} -body {
    lindex [ring_verdict tests/cases/ring_two_ports.spice] 0
} -result fail

test ring-missing {a missing ring netlist is an error} -body {
    ring_verdict [file join $out no_such_ring.spice]
} -returnCodes error -match glob -result {no extracted ring*}

test ring-garbled {an unread line is an error} -body {
    ring_verdict tests/cases/ring_garbled.spice
} -returnCodes error -match glob -result {unread line*}

file delete -force $out
cleanupTests
