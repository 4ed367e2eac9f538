# Parameter sweep of the tilers

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source tilers/pair.tcl
source tilers/latch_pair.tcl
source tilers/mirror.tcl
source tilers/resistor_pair.tcl
source tilers/ptap_ring.tcl
source tilers/dnwell_ring.tcl
source tilers/chain.tcl
source tilers/cap_pair.tcl

# Read a configuration's library cells
proc listed_cells {path} {
    if {![file isfile $path]} {
        error "no configuration $path"
    }
    set text [read_text $path]
    if {![regexp {\ncells = \[([^\]]*)\]} $text -> body]} {
        error "$path has no cells list"
    }
    set cells {}
    foreach line [split $body \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        foreach item [split [string trimright $line ,] ,] {
            if {![regexp {^\s*"([a-z0-9_]+)"\s*$} $item -> name]} {
                error "unread cell entry in $path: $item"
            }
            lappend cells $name
        }
    }
    return $cells
}

# Find the finger leaves of a device kind
proc finger_leaves {device} {
    set found {}
    foreach path [glob -nocomplain cells/${device}_finger_w*_l*.mag] {
        if {[regexp {_w([0-9p]+)_l([0-9p]+)\.mag$} $path -> w l]} {
            lappend found [list [string map {p .} $w] [string map {p .} $l]]
        }
    }
    return [lsort $found]
}

# Collect the finger counts a tiler accepts
proc valid_fingers {tiler params} {
    set counts {}
    for {set fingers 1} {$fingers <= 32} {incr fingers} {
        if {![catch {${tiler}::check probe [dict merge $params [dict create fingers $fingers]]}]} {
            lappend counts $fingers
        }
    }
    return $counts
}

# Collect the parameters of one tiler's sets
proc set_keys {sets tiler keys} {
    set found {}
    dict for {name entry} $sets {
        if {[dict get $entry tiler] ne $tiler} {
            continue
        }
        set params [dict merge [set ${tiler}::defaults] [dict get $entry params]]
        lappend found [lmap key $keys { dict get $params $key }]
    }
    return $found
}

# List what the sweep lacks
proc sweep_gaps {sets} {
    set gaps {}
    foreach tiler {pair latch_pair} devices {{nfet pfet} {nfet}} patterns [list $pair::patterns $latch_pair::patterns] {
        # the latch pair is nfet only and has no device key
        if {$tiler eq "pair"} {
            set have [set_keys $sets $tiler {device length width pattern fingers}]
        } else {
            set have [lmap key [set_keys $sets $tiler {length width pattern fingers}] { linsert $key 0 nfet }]
        }
        foreach device $devices {
            foreach leaf [finger_leaves $device] {
                lassign $leaf width length
                foreach pattern $patterns {
                    set params [dict create device $device width $width length $length pattern $pattern]
                    if {$tiler eq "latch_pair"} {
                        dict unset params device
                    }
                    # a leaf the tiler refuses at every count needs no set
                    set valid [valid_fingers $tiler $params]
                    if {[llength $valid] == 0} {
                        continue
                    }
                    set want [lrange $valid 0 1]
                    set large 0
                    foreach key $have {
                        lassign $key d l w p f
                        if {$d eq $device && $l == $length && $w == $width && $p eq $pattern} {
                            set want [lsearch -all -inline -not -exact $want $f]
                            if {$f >= 16} {
                                set large 1
                            }
                        }
                    }
                    foreach fingers $want {
                        lappend gaps "$tiler $device L $length W $width $pattern $fingers fingers"
                    }
                    if {!$large} {
                        lappend gaps "$tiler $device L $length W $width $pattern 16 fingers or more"
                    }
                }
            }
        }
    }

    # two dummies at each row end, in every pattern of the pair and the latch pair
    foreach tiler {pair latch_pair} {
        set patterns [set ${tiler}::patterns]
        foreach key [set_keys $sets $tiler {pattern dummies}] {
            lassign $key pattern dummies
            if {$dummies >= 2} {
                set patterns [lsearch -all -inline -not -exact $patterns $pattern]
            }
        }
        foreach pattern $patterns {
            lappend gaps "$tiler $pattern with two dummies at each row end"
        }
    }

    set have [set_keys $sets mirror {device length width ratio}]
    foreach device {nfet pfet} {
        foreach leaf [finger_leaves $device] {
            lassign $leaf width length
            set probe [dict create device $device width $width length $length ratio 1:1]
            if {[catch {mirror::check probe $probe}]} {
                continue
            }
            set large 0
            set want {1:1 1:2 2:1 2:2}
            foreach key $have {
                lassign $key d l w ratio
                if {$d eq $device && $l == $length && $w == $width} {
                    set want [lsearch -all -inline -not -exact $want $ratio]
                    if {[lindex [split $ratio :] 1] >= 16} {
                        set large 1
                    }
                }
            }
            foreach ratio $want {
                lappend gaps "mirror $device L $length W $width ratio $ratio"
            }
            if {!$large} {
                lappend gaps "mirror $device L $length W $width 16 output units or more"
            }
        }
    }

    set have [set_keys $sets resistor_pair {resistor segments}]
    foreach resistor [dict keys $grid::resistors] {
        set want {1 2}
        set large 0
        foreach key $have {
            lassign $key kind segments
            if {$kind eq $resistor} {
                set want [lsearch -all -inline -not -exact $want $segments]
                if {$segments >= 8} {
                    set large 1
                }
            }
        }
        foreach segments $want {
            lappend gaps "resistor_pair $resistor $segments segments"
        }
        if {!$large} {
            lappend gaps "resistor_pair $resistor 8 segments or more"
        }
    }

    # capacitor pairs: each finger leaf at 1 and 2 fingers and at 16 or more,
    # and with two dummies at each row end
    set have [set_keys $sets cap_pair {width length fingers dummies}]
    foreach path [lsort [glob -nocomplain cells/capacitor_finger_w*_l*.mag]] {
        if {![regexp {_w([0-9p]+)_l([0-9p]+)\.mag$} $path -> width length]} {
            continue
        }
        set width [string map {p .} $width]
        set length [string map {p .} $length]
        set want {1 2}
        set large 0
        set doubled 0
        foreach key $have {
            lassign $key w l fingers dummies
            if {$w == $width && $l == $length} {
                set want [lsearch -all -inline -not -exact $want $fingers]
                if {$fingers >= 16} {
                    set large 1
                }
                if {$dummies >= 2} {
                    set doubled 1
                }
            }
        }
        foreach fingers $want {
            lappend gaps "cap_pair W $width L $length $fingers fingers"
        }
        if {!$large} {
            lappend gaps "cap_pair W $width L $length 16 fingers or more"
        }
        if {!$doubled} {
            lappend gaps "cap_pair W $width L $length with two dummies at each row end"
        }
    }

    # chains: each leaf width on each side at its two smallest counts and at
    # 16 or more, and chains of one, two and six stages or more
    set chains [set_keys $sets chain stages]
    foreach device {nfet pfet} side {0 1} {
        set used {}
        foreach key $chains {
            foreach stage [lindex $key 0] {
                lappend used [chain::fingers $device [lindex $stage $side]]
            }
        }
        foreach leaf [chain::leaf_widths $device] {
            set want {}
            for {set count 1} {[llength $want] < 2} {incr count} {
                if {[chain::fingers $device [expr {$count * $leaf}]] eq [list $leaf $count]} {
                    lappend want $count
                }
            }
            set large 0
            foreach fingers $used {
                lassign $fingers width count
                if {$width == $leaf} {
                    set want [lsearch -all -inline -not -exact $want $count]
                    if {$count >= 16} {
                        set large 1
                    }
                }
            }
            foreach count $want {
                lappend gaps "chain $device $count x $leaf um"
            }
            if {!$large} {
                lappend gaps "chain $device 16 or more x $leaf um"
            }
        }
    }
    set lengths [lmap key $chains { llength [lindex $key 0] }]
    foreach count {1 2} {
        if {$count ni $lengths} {
            lappend gaps "chain stage count $count"
        }
    }
    if {[llength $lengths] == 0 || [tcl::mathfunc::max {*}$lengths] < 6} {
        lappend gaps "chain stage count 6 or more"
    }

    # rings: around a cell of the sweep, fitted, wider, taller, around a cell
    # of 16 fingers or 16 output units or more, and around a cell with n-well
    set wanted [dict create fit "fitted around a cell" width "wider than its cell" \
        height "taller than its cell" large "around a cell of 16 fingers or more" \
        nwell "around a cell with n-well"]
    foreach tiler {ptap_ring dnwell_ring} {
        set found {}
        foreach key [set_keys $sets $tiler {around width height}] {
            lassign $key around width height
            if {$around eq "" || ![dict exists $sets $around]} {
                continue
            }
            if {$width eq "" && $height eq ""} {
                dict set found fit 1
            }
            if {$width ne ""} {
                dict set found width 1
            }
            if {$height ne ""} {
                dict set found height 1
            }
            set guarded [dict get $sets $around params]
            if {([dict exists $guarded fingers] && [dict get $guarded fingers] >= 16)
                || ([dict exists $guarded ratio] && [lindex [split [dict get $guarded ratio] :] 1] >= 16)} {
                dict set found large 1
            }
            if {[dict get $sets $around tiler] eq "chain"
                || ([dict exists $guarded device] && [dict get $guarded device] eq "pfet")} {
                dict set found nwell 1
            }
        }
        dict for {kind words} $wanted {
            if {![dict exists $found $kind]} {
                lappend gaps "$tiler $words"
            }
        }
    }
    return $gaps
}

# Read the cells a bench places, from their first instance
proc bench_cells {path} {
    if {![file isfile $path]} {
        error "no bench $path"
    }
    set cells {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^x(\S+)_a } $line -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# List the two-row pairs a bench leaves out
proc unmeasured {sets cells} {
    set missing {}
    dict for {name entry} $sets {
        set params [dict get $entry params]
        set tiler [dict get $entry tiler]
        if {$tiler ni {pair latch_pair}} {
            continue
        }
        set params [dict merge [set ${tiler}::defaults] $params]
        if {[dict get $params pattern] eq "2d" && $name ni $cells} {
            lappend missing $name
        }
    }
    return $missing
}

set sweep [sweep_parameters]
set primitives [primitive_parameters]

test sweep-listed {every set of the sweep is a cell of the primitive sign-off} -body {
    set cells [listed_cells signoff/primitives.toml]
    lmap name [dict keys $sweep] { expr {$name in $cells ? [continue] : $name} }
} -result {}

test sweep-names {no set of the sweep shares a name with a primitive} -body {
    lmap name [dict keys $sweep] { expr {[dict exists $primitives $name] ? $name : [continue]} }
} -result {}

test sweep-built {every set of the sweep was tiled with its netlist} -body {
    set missing {}
    foreach name [dict keys $sweep] {
        foreach path [list build/mag/$name.mag build/spice/$name.spice] {
            if {![file isfile $path]} {
                lappend missing $path
            }
        }
    }
    puts "  sweep: [dict size $sweep] sets"
    set missing
} -result {}

test sweep-cover {the sweep covers every tiler's discrete parameters} -body {
    sweep_gaps $sweep
} -result {}

# Keep the two-row sets that failed DRC before the riser search
test sweep-riser-sets {the four two-row sets that failed DRC are in the sweep} -body {
    set keys [set_keys $sweep pair {device pattern fingers width length}]
    lmap want {{nfet 2d 4 1 0.15} {nfet 2d 4 2 0.15} {pfet 2d 8 1 0.35} {nfet 2d 16 1 0.15}} {
        expr {$want in $keys ? [continue] : $want}
    }
} -result {}

test sweep-balance {every two-row pair of the sweep is in the balance bench} -body {
    unmeasured $sweep [bench_cells benches/balance.sp]
} -result {}

test sweep-balance-gap {a two-row pair left out of the bench is listed} -body {
    set cells [bench_cells benches/balance.sp]
    unmeasured $sweep [lsearch -all -inline -not -exact $cells pair_pfet_l0p35_w1_2d_f8]
} -result pair_pfet_l0p35_w1_2d_f8

test sweep-balance-latch-gap {a two-row latch pair left out of the bench is listed} -body {
    set cells [bench_cells benches/balance.sp]
    unmeasured $sweep [lsearch -all -inline -not -exact $cells latch_pair_l0p5_w2_2d_f8]
} -result latch_pair_l0p5_w2_2d_f8

test sweep-gap-dummies {a sweep without the two-row latch pair of two dummies has a gap} -body {
    sweep_gaps [dict remove $sweep latch_pair_l0p15_w1_2d_f4_d2]
} -result {{latch_pair 2d with two dummies at each row end}}

test sweep-balance-missing {a missing bench is an error} -body {
    bench_cells benches/no_such.sp
} -returnCodes error -match glob -result {no bench*}

# Take a set out or change it
test sweep-gap-1 {a sweep without the smallest two-row pfet pair has a gap} -body {
    sweep_gaps [dict remove $sweep pair_pfet_l0p35_w2_2d_f4]
} -result {{pair pfet L 0.35 W 2 2d 4 fingers}}

# The deep n-well ring around that latch pair loses its large cell too
test sweep-gap-2 {a large count of 12, just under 16, leaves a gap} -body {
    set changed $sweep
    dict set changed latch_pair_l0p5_w2_abba_f16 params \
        {length 0.5 width 2 pattern abba fingers 12}
    sweep_gaps $changed
} -result {{latch_pair nfet L 0.5 W 2 abba 16 fingers or more} {dnwell_ring around a cell of 16 fingers or more}}

test sweep-gap-3 {a mirror without its 2:1 ratio has a gap} -body {
    sweep_gaps [dict remove $sweep mirror_pfet_l0p35_w1_2to1]
} -result {{mirror pfet L 0.35 W 1 ratio 2:1}}

test sweep-gap-4 {a resistor pair of 7 segments, just under 8, leaves a gap} -body {
    set changed $sweep
    dict set changed resistor_pair_0p69_s16 params {resistor 0p69 segments 7}
    sweep_gaps $changed
} -result {{resistor_pair 0p69 8 segments or more}}

test sweep-gap-cap-1 {a capacitor pair sweep without one finger has a gap} -body {
    sweep_gaps [dict remove $sweep cap_pair_f1]
} -result {{cap_pair W 6 L 2 1 fingers}}

test sweep-gap-cap-2 {a capacitor pair of 15 fingers, just under 16, leaves a gap} -body {
    set changed $sweep
    dict set changed cap_pair_f16 params {fingers 15}
    sweep_gaps $changed
} -result {{cap_pair W 6 L 2 16 fingers or more}}

test sweep-gap-cap-3 {a capacitor pair sweep with one dummy at each row end has a gap} -body {
    sweep_gaps [dict remove $sweep cap_pair_f2_d2]
} -result {{cap_pair W 6 L 2 with two dummies at each row end}}

test sweep-gap-5 {p-tap rings with a size given on every set have gaps} -body {
    sweep_gaps [dict remove $sweep ptap_ring_fit ptap_ring_f16 ptap_ring_cap]
} -result {{ptap_ring fitted around a cell} {ptap_ring around a cell of 16 fingers or more}}

test sweep-gap-6 {a deep n-well ring around 8 fingers, under 16, leaves a gap} -body {
    set changed $sweep
    dict set changed dnwell_ring_f16 params {around latch_pair_l0p5_w2_abba_f8}
    sweep_gaps $changed
} -result {{dnwell_ring around a cell of 16 fingers or more}}

test sweep-gap-ring-outside {a ring around a cell outside the sweep counts for nothing} -body {
    set changed $sweep
    dict set changed dnwell_ring_h20 params {around mirror_1to4 height 20}
    sweep_gaps $changed
} -result {{dnwell_ring taller than its cell}}

test sweep-gap-ring-nwell {a deep n-well ring sweep without its chain lacks an n-well} -body {
    sweep_gaps [dict remove $sweep dnwell_ring_nwell]
} -result {{dnwell_ring around a cell with n-well}}

test sweep-gap-ring-large {a ring around a mirror of 16 output units counts as large} -body {
    set changed $sweep
    dict set changed ptap_ring_f16 params {around mirror_nfet_l0p5_w2_4to16}
    sweep_gaps $changed
} -result {}

test sweep-gap-7 {a sweep without its three-finger chain has gaps on both sides} -body {
    sweep_gaps [dict remove $sweep chain_s2_f3]
} -result {{chain nfet 3 x 0.5 um} {chain nfet 3 x 1 um} {chain pfet 3 x 0.5 um} {chain pfet 3 x 1 um}}

test sweep-gap-8 {a chain of 15 fingers of 2 um, just under 16, leaves a gap} -body {
    set changed $sweep
    dict set changed chain_s1_w2_f16 params {stages {{30 32}}}
    sweep_gaps $changed
} -result {{chain nfet 16 or more x 2 um}}

test sweep-gap-9 {a chain of five stages, just under six, leaves a gap} -body {
    set changed $sweep
    dict set changed chain_s6 params {stages {{0.5 1} {1 2} {2 4} {4 8} {8 16}}}
    sweep_gaps $changed
} -result {{chain stage count 6 or more}}

# The six-stage chain still holds one nfet finger of each width and the
# largest pfet count of 2 um
test sweep-gap-10 {a sweep without one-stage chains lacks their counts and one stage} -body {
    sweep_gaps [dict remove $sweep chain_s1_w0p5_f1 chain_s1_w1_f1 chain_s1_w2_f1 chain_s1_w0p5_f33 chain_s1_w1_f17 chain_s1_w2_f16]
} -result {{chain nfet 16 or more x 0.5 um} {chain nfet 16 or more x 1 um} {chain nfet 16 or more x 2 um} {chain pfet 1 x 0.5 um} {chain pfet 16 or more x 0.5 um} {chain pfet 16 or more x 1 um} {chain stage count 1}}

# Hand value: a 0.5 um pair has no dummy leaf, so the pair tiler refuses it at every count
test sweep-refused-leaf {a leaf width the pair tiler refuses needs no pair set} -body {
    list [valid_fingers pair {device nfet width 0.5 length 0.15 pattern abab}] \
        [lsearch -all -inline -glob [sweep_gaps $sweep] "pair * W 0.5 *"]
} -result {{} {}}

# Refuse broken inputs
test sweep-missing-config {a missing configuration is an error} -body {
    listed_cells signoff/no_such.toml
} -returnCodes error -match glob -result {no configuration*}

test sweep-garbled-config {an unread cell entry is an error} -body {
    set folder [scratch]
    set path [file join $folder garbled.toml]
    fileutil::writeFile $path "\[library\]\ncells = \[\n    \"pair_a\", pair_b,\n\]\n"
    set status [catch {listed_cells $path} message]
    file delete -force $folder
    list $status [string match "unread cell entry*" $message]
} -result {1 1}

test sweep-garbled-list {a sweep line calling no tiler is an error} -body {
    tiler_calls tests/cases/sweep_garbled.tcl
} -returnCodes error -match glob -result {invalid command name*}

test sweep-twice {a set tiled twice is an error} -body {
    tiler_calls tests/cases/sweep_twice.tcl
} -returnCodes error -match glob -result {*tiles pair_twice a second time}

cleanupTests
