# Centroid test of the tiled pairs

source [file join [file dirname [info script]] helpers.tcl]
source checks/centroid.tcl

# Built pairs, found by their pattern property
proc built_pairs {} {
    set found {}
    foreach path [lsort [glob -nocomplain build/mag/*.mag]] {
        if {[dict exists [centroid::read_mag $path] properties pattern]} {
            lappend found $path
        }
    }
    return $found
}

test centroid-built-1 {every common-centroid pair has coinciding centroids} -body {
    set paths [built_pairs]
    if {[llength $paths] == 0} {
        error "no tiled pair in build/mag; run make first"
    }
    set failures {}
    foreach path $paths {
        lassign [centroid::judge $path] status text
        puts "  centroid: $text"
        if {$status ne "pass"} {
            lappend failures $text
        }
    }
    join $failures \n
} -result {}

# Hand value: one unit of two fingers at the 0.5 um finger pitch is 1.0 um
test centroid-built-2 {the interdigitated pair is offset by one two-finger unit} -body {
    lassign [centroid::judge build/mag/pair_nfet_abab.mag] status text
    set result [centroid::offset [centroid::fingers build/mag/pair_nfet_abab.mag]]
    list $status [format %.3f [dict get $result dx]] [format %.3f [dict get $result dy]]
} -result {pass 1.000 0.000}

# Hand value: the input unit of the 1:4 mirror is the middle unit of five, so
# its centroid lies at the 0.85 um dummy plus 4.5 pitches of 0.8 um plus the
# 0.515 um gate offset of an L 0.5 um finger
test centroid-built-3 {the input of the 1:4 mirror sits in the middle unit} -body {
    set result [centroid::offset [centroid::fingers build/mag/mirror_1to4.mag]]
    lassign [dict get $result a] count x y
    list $count [format %.3f $x] [format %.3f [dict get $result dx]]
} -result {2 4.965 0.000}

# Synthetic finger sets
test centroid-offset-1 {ABBA fingers coincide} -body {
    set result [centroid::offset {{a 0 0 0} {b 1 0 1} {b 2 0 1} {a 3 0 0}}]
    list [dict get $result dx] [dict get $result dy]
} -result {0.0 0.0}

test centroid-offset-2 {a finger moved by one pitch shows half a pitch of offset} -body {
    set result [centroid::offset {{a 0 0 0} {b 1 0 1} {b 2 0 1} {a 4 0 0}}]
    dict get $result dx
} -result {-0.5}

test centroid-verdict-1 {an offset just inside the tolerance passes} -body {
    lindex [centroid::verdict probe abba {{a 0 0 0} {b 0.0009 0 1}}] 0
} -result pass

test centroid-verdict-2 {an offset just past the tolerance fails} -body {
    centroid::verdict probe abba {{a 0 0 0} {b 0.0011 0 1}}
} -match glob -result {fail {probe: common-centroid centroids differ*}}

test centroid-verdict-3 {a vertical offset just past the tolerance fails in the two-row pattern} -body {
    lindex [centroid::verdict probe 2d {{a 0 0 0} {b 0 -0.0011 1}}] 0
} -result fail

test centroid-verdict-4 {more a fingers than b fingers fails} -body {
    centroid::verdict probe abba {{a 0 0 0} {a 2 0 0} {b 1 0 1}}
} -result {fail {probe: unequal finger counts, a 2 and b 1}}

test centroid-verdict-5 {more b fingers than a fingers fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 2 0 1} {a 1 0 0}}
} -result {fail {probe: unequal finger counts, a 1 and b 2}}

test centroid-verdict-6 {a finger whose gate faces the other strap fails} -body {
    lindex [centroid::verdict probe abba {{a 0 0 1} {b 1 0 1} {b 2 0 1} {a 3 0 0}}] 0
} -result fail

test centroid-verdict-7 {an unknown pattern is an error} -body {
    centroid::verdict probe abcd {{a 0 0 0} {b 0 0 1}}
} -returnCodes error -match glob -result {*unknown pattern*}

test centroid-verdict-8 {a device with no finger is an error} -body {
    centroid::verdict probe abba {{a 0 0 0}}
} -returnCodes error -match glob -result {*device b has no finger}

test centroid-ratio-1 {a 1:4 set in the ratio with coinciding centroids passes} -body {
    lindex [centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}] 0
} -result pass

test centroid-ratio-2 {one b finger too few for 1:4 fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}
} -result {fail {probe: finger counts a 1 and b 3 are not 1:4}}

test centroid-ratio-3 {one a finger too many for 1:4 fails} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 2 0 0} {a 2 0 0} {b 3 0 1} {b 4 0 1}} {1 4}
} -result {fail {probe: finger counts a 2 and b 4 are not 1:4}}

test centroid-ratio-4 {a 4:1 set is judged in its own order} -body {
    lindex [centroid::verdict probe abba {{a 0 0 0} {a 1 0 0} {b 2 0 1} {a 3 0 0} {a 4 0 0}} {4 1}] 0
} -result pass

test centroid-ratio-5 {a 1:4 set off by one finger fails on its centroid} -body {
    centroid::verdict probe abba {{b 0 0 1} {b 1 0 1} {a 3 0 0} {b 2 0 1} {b 4 0 1}} {1 4}
} -match glob -result {fail {probe: common-centroid centroids differ*}}

source tilers/grid.tcl
source tilers/mirror.tcl

test centroid-units-1 {mirror units form a palindrome wherever one count is even} -body {
    set wrong {}
    foreach ratio {{1 4} {2 3} {2 2} {4 1} {1 2} {2 6} {5 2} {4 4} {3 8}} {
        lassign [mirror::units {*}$ratio] order centred
        lassign $ratio input output
        if {!$centred || $order ne [lreverse $order] || [llength [lsearch -all $order A]] != $input
            || [llength [lsearch -all $order B]] != $output} {
            lappend wrong "$ratio: $order"
        }
    }
    set wrong
} -result {}

test centroid-units-2 {odd counts on both sides are interleaved and marked off centre} -body {
    list [mirror::units 1 1] [mirror::units 3 3]
} -result {{{A B} 0} {{A B A B A B} 0}}

# Layout files written here
test centroid-mag-1 {a pair with one finger off by one position fails} -body {
    centroid::judge tests/cases/pair_abba_off_by_one.mag
} -match glob -result {fail {pair_abba_off_by_one: common-centroid centroids differ*}}

test centroid-mag-2 {a missing layout is an error} -body {
    centroid::judge tests/cases/no_such_pair.mag
} -returnCodes error -match glob -result {*no layout*}

test centroid-mag-3 {a garbled transform is an error} -body {
    centroid::judge tests/cases/pair_garbled_transform.mag
} -returnCodes error -match glob -result {*garbled transform*}

test centroid-mag-4 {a file that is not a Magic layout is an error} -body {
    centroid::judge tests/cases/not_a_layout.mag
} -returnCodes error -match glob -result {*not a Magic layout}

test centroid-mag-5 {a pair without a pattern property is an error} -body {
    centroid::judge tests/cases/pair_no_pattern.mag
} -returnCodes error -match glob -result {*no pattern property}

test centroid-mag-6 {a garbled ratio property is an error} -body {
    centroid::judge tests/cases/mirror_garbled_ratio.mag
} -returnCodes error -match glob -result {*garbled ratio property*}

cleanupTests
