# Rings: extracted nets, bare rings and the isolated p-well

source [file join [file dirname [info script]] helpers.tcl]

# Read an extracted ring: its ports, its devices and the substrate node of its .ext file
proc read_ring {folder name} {
    set path [file join $folder $name.spice]
    set ext [file join $folder ${name}_flat.ext]
    foreach file [list $path $ext] {
        if {![file isfile $file]} {
            error "no extracted ring $file"
        }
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
            lappend devices [lrange $line 0 end]
        } elseif {![string match ".ends*" $line]} {
            error "unread line in $path: $line"
        }
    }
    if {$subckt != 1} {
        error "$path holds $subckt subcircuits"
    }
    if {![regexp {(?n)^substrate "([^"]+)"} [read_text $ext] -> substrate]} {
        error "$ext names no substrate node"
    }
    return [dict create ports $ports devices $devices substrate $substrate]
}

# Judge a ring without contents: exactly these ports and no device
proc bare_verdict {ring ports} {
    if {[lsort [dict get $ring ports]] ne [lsort $ports]} {
        return [list fail "ports are '[dict get $ring ports]', not $ports"]
    }
    set devices [dict get $ring devices]
    if {[llength $devices]} {
        return [list fail "holds devices [join [lmap device $devices { lindex $device 0 }] {, }]"]
    }
    return [list pass "ports $ports and no device"]
}

# Judge a guarded deep n-well ring: every nfet's body on the p-well and every
# pfet's on the ring's vdd, and the p-well apart from the substrate
proc isolation_verdict {ring body} {
    set devices [dict get $ring devices]
    set nfets 0
    foreach device $devices {
        lassign $device name drain gate source bulk model
        if {[string match *nfet* $model]} {
            set well $body
            incr nfets
        } elseif {[string match *pfet* $model]} {
            set well vdd
        } else {
            return [list fail "$name is neither an nfet nor a pfet"]
        }
        if {$bulk ne $well} {
            return [list fail "$name has its body on $bulk, not $well"]
        }
    }
    if {!$nfets} {
        return [list fail "holds no nfet"]
    }
    if {[dict get $ring substrate] eq $body} {
        return [list fail "the p-well $body is the substrate"]
    }
    return [list pass "$nfets nfets of [llength $devices] devices with their body on $body, apart from the substrate [dict get $ring substrate]"]
}

# Tile the bare rings and extract them with the guarded rings
set bare [scratch]
lassign [run_magic tests/cases/bare_rings.tcl ARUTILE_OUT=$bare] tiled tiling
set bare_rings {bare_ptap_min bare_ptap_5x2 bare_dnwell_min bare_dnwell_5x2 bare_dnwell_vsub}
set out [scratch]
lassign [run_magic checks/ring_net.tcl ARUTILE_OUT=$out ARUTILE_MAG=[file join $bare mag] "ARUTILE_CELLS=$bare_rings"] bare_status output

set listed [dict filter [dict merge [primitive_parameters] [sweep_parameters]] script {name entry} {
    expr {[dict get $entry tiler] in {ptap_ring dnwell_ring}}
}]
set guarded [lsort [dict keys $listed]]
lassign [run_magic checks/ring_net.tcl ARUTILE_OUT=$out "ARUTILE_CELLS=$guarded"] status output

test ring-0 {the bare rings were tiled and every ring extracted} -body {
    list $tiled $bare_status $status [llength $guarded]
} -result {0 0 0 16}

foreach {name ports} {
    bare_ptap_min vss bare_ptap_5x2 vss
    bare_dnwell_min {vss vdd} bare_dnwell_5x2 {vss vdd} bare_dnwell_vsub {vsub vdd}
} {
    test ring-$name "$name extracts to its ports alone" -body {
        set verdict [bare_verdict [read_ring $out $name] $ports]
        puts "  $name: [lindex $verdict 1]"
        lindex $verdict 0
    } -result pass
}

# The p-well of a deep n-well ring is its own node, not the substrate
foreach name {bare_dnwell_min bare_dnwell_vsub} body {vss vsub} {
    test ring-$name-isolated "$name: the p-well is not the substrate" -body {
        set substrate [dict get [read_ring $out $name] substrate]
        list [expr {$substrate ne $body}] [expr {$substrate ne "vdd"}]
    } -result {1 1}
}

dict for {name entry} $listed {
    set params [dict get $entry params]
    if {[dict get $entry tiler] eq "dnwell_ring"} {
        set body [expr {[dict exists $params body] ? [dict get $params body] : "vss"}]
        test ring-$name "$name: the isolated p-well is the body of every device inside" -body {
            set verdict [isolation_verdict [read_ring $out $name] $body]
            puts "  $name: [lindex $verdict 1]"
            lindex $verdict 0
        } -result pass
    } else {
        test ring-$name "$name: the p-tap ring ties the substrate to vss" -body {
            dict get [read_ring $out $name] substrate
        } -result vss
    }
}

# Without a deep n-well the nfets sit on the substrate, which the verdict refuses
test ring-not-isolated {a p-tap ring around nfets fails the isolation verdict} -body {
    isolation_verdict [read_ring $out ptap_ring_small] vss
} -result {fail {the p-well vss is the substrate}}

# Judge made-up rings
test ring-device {a ring netlist with a device fails} -body {
    bare_verdict [dict create ports vss devices {{XD0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt}} substrate vss] vss
} -result {fail {holds devices XD0}}

test ring-ports {a ring with a second port fails} -body {
    lindex [bare_verdict [dict create ports {vss vss_1} devices {} substrate vss] vss] 0
} -result fail

test ring-ports-missing {a deep n-well ring without its vdd port fails} -body {
    lindex [bare_verdict [dict create ports vss devices {} substrate VSUBS] {vss vdd}] 0
} -result fail

test ring-body {an nfet whose body is off the p-well fails} -body {
    isolation_verdict [dict create ports {q vss vdd} devices {{X0 q vss vss vss nfet} {X1 q vss vss vdd nfet}} substrate VSUBS] vss
} -result {fail {X1 has its body on vdd, not vss}}

test ring-body-first {an nfet off the p-well fails in either order} -body {
    isolation_verdict [dict create ports {q vss vdd} devices {{X1 q vss vss vdd nfet} {X0 q vss vss vss nfet}} substrate VSUBS] vss
} -result {fail {X1 has its body on vdd, not vss}}

test ring-pfet-body {a pfet whose body is on the p-well fails} -body {
    isolation_verdict [dict create ports {q vss vdd} devices {{X0 q vss vss vss nfet} {X1 q vss vdd vss pfet}} substrate VSUBS] vss
} -result {fail {X1 has its body on vss, not vdd}}

test ring-other-device {a device that is no MOS fails} -body {
    isolation_verdict [dict create ports {q vss vdd} devices {{X0 q vss vss vss nfet} {X1 q vss vss res}} substrate VSUBS] vss
} -result {fail {X1 is neither an nfet nor a pfet}}

test ring-empty {a guarded ring without nfets fails} -body {
    isolation_verdict [dict create ports {vss vdd} devices {{X0 q vdd vdd vdd pfet}} substrate VSUBS] vss
} -result {fail {holds no nfet}}

test ring-missing {a missing ring netlist is an error} -body {
    read_ring $out no_such_ring
} -returnCodes error -match glob -result {no extracted ring*}

test ring-garbled {an unread line is an error} -body {
    set folder [scratch]
    file copy tests/cases/ring_garbled.spice [file join $folder ring_garbled.spice]
    fileutil::writeFile [file join $folder ring_garbled_flat.ext] "substrate \"vss\" 0 0\n"
    set status [catch {read_ring $folder ring_garbled} message]
    file delete -force $folder
    list $status [string match "unread line*" $message]
} -result {1 1}

test ring-no-substrate {an .ext file without a substrate node is an error} -body {
    set folder [scratch]
    file copy tests/cases/ring_two_ports.spice [file join $folder ring_two_ports.spice]
    fileutil::writeFile [file join $folder ring_two_ports_flat.ext] "tech sky130A\n"
    set status [catch {read_ring $folder ring_two_ports} message]
    file delete -force $folder
    list $status [string match "*names no substrate node" $message]
} -result {1 1}

file delete -force $out $bare
cleanupTests
