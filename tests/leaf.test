# Leaf cells

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source checks/centroid.tcl

proc without_timestamps {path} {
    join [lsearch -all -inline -not -glob [split [read_text $path] \n] "timestamp *"] \n
}

test leaf-redraw {the committed leaf cells are what cells/leaf.tcl draws} -body {
    set out [scratch]
    lassign [run_magic cells/leaf.tcl ARUTILE_OUT=$out] status output
    if {$status} {
        error "drawing failed: $output"
    }
    set committed [lsort [lmap path [glob cells/*.mag] { file tail $path }]]
    set drawn [lsort [lmap path [glob -directory $out *.mag] { file tail $path }]]
    set differ {}
    foreach name $drawn {
        if {$name ni $committed || [without_timestamps cells/$name] ne [without_timestamps [file join $out $name]]} {
            lappend differ $name
        }
    }
    puts "  leaf: [llength $drawn] cells redrawn"
    file delete -force $out
    list [expr {$committed eq $drawn}] $differ
} -result {1 {}}

test leaf-unknown-1 {a layer name the kit lacks stops the helper} -body {
    lassign [run_magic tests/cases/unknown_layer.tcl] status output
    list $status [regexp {unknown layer 'lvtn'} $output]
} -result {1 1}

test leaf-unknown-2 {a layer name the kit lacks fails the launcher when painted directly} -body {
    lassign [run_magic tests/cases/raw_unknown_layer.tcl] status output
    list $status [regexp {Unrecognized layer} $output]
} -result {1 1}

test leaf-launcher-missing {the launcher fails on a script that does not exist} -body {
    lassign [run_magic tests/cases/no_such_script.tcl] status output
    list $status [regexp {no script} $output]
} -result {1 1}

test leaf-launcher-garbled {the launcher fails on a setting it cannot read} -body {
    lassign [run_magic cells/leaf.tcl not-a-setting] status output
    list $status [regexp {usage} $output]
} -result {1 1}

# Frame of a leaf cell from its name, in um
proc frame {name} {
    set height {}
    if {[regexp {^(nfet|pfet)_(finger|dummy)_w([0-9p]+)_l([0-9p]+)$} $name -> kind role width length]} {
        set width [string map {p .} $width]
        set length [string map {p .} $length]
        set height [grid::cell_height $width]
        if {$role eq "finger"} {
            return [list [grid::finger_pitch $length] $height]
        }
        return [list [grid::dummy_width $length] $height]
    }
    if {[regexp {^(nfet|pfet)_end_w([0-9p]+)$} $name -> kind width]} {
        return [list [grid::frame end_width] [grid::cell_height [string map {p .} $width]]]
    }
    if {[regexp {^decap_nfet_w([0-9p]+)_l([0-9p]+)$} $name -> width length]} {
        set decap [grid::decap_frame [string map {p .} $width] [string map {p .} $length]]
        return [list [dict get $decap width] [dict get $decap height]]
    }
    if {[regexp {^capacitor_(finger|dummy)_w([0-9p]+)_l([0-9p]+)$} $name -> role width length]} {
        set length [string map {p .} $length]
        set height [dict get [grid::capacitor_frame [string map {p .} $width] $length] height]
        if {$role eq "finger"} {
            return [list [grid::finger_pitch $length] $height]
        }
        return [list [grid::dummy_width $length] $height]
    }
    if {[regexp {^capacitor_end_w([0-9p]+)$} $name -> width]} {
        return [list [grid::frame end_width] [dict get [grid::capacitor_frame [string map {p .} $width] 0] height]]
    }
    if {[regexp {^resistor_w([0-9p]+)_l[0-9p]+$} $name -> kind]} {
        return [list [grid::resistor $kind pitch] [grid::resistor_height $kind]]
    }
    switch -- $name {
        substrate_tap - nwell_tap { return [list [grid::frame tap_length] [grid::frame tap_height]] }
        ptap_corner { return [list [grid::frame tap_height] [grid::frame tap_height]] }
    }
    return {}
}

test leaf-grid {every leaf cell lies inside a frame on the placement grid} -body {
    set problems {}
    foreach path [lsort [glob cells/*.mag]] {
        set name [file rootname [file tail $path]]
        set mag [centroid::read_mag $path]
        set scale [dict get $mag scale]
        set xs {}
        set ys {}
        dict for {layer boxes} [dict get $mag rects] {
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                lappend xs [expr {$x1 * $scale}] [expr {$x2 * $scale}]
                lappend ys [expr {$y1 * $scale}] [expr {$y2 * $scale}]
            }
        }
        set low_x [tcl::mathfunc::min {*}$xs]
        set low_y [tcl::mathfunc::min {*}$ys]
        set high_x [tcl::mathfunc::max {*}$xs]
        set high_y [tcl::mathfunc::max {*}$ys]
        set frame [frame $name]
        if {$frame eq ""} {
            # via stacks are centred on their origin
            if {abs($low_x + $high_x) > 1e-9 || abs($low_y + $high_y) > 1e-9} {
                lappend problems "$name is not centred"
            }
            continue
        }
        lassign $frame width height
        if {![grid::on_grid $width] || ![grid::on_grid $height]} {
            lappend problems "$name frame $width x $height is off the grid"
        }
        if {$low_x < -1e-9 || $low_y < -1e-9 || $high_x > $width + 1e-9 || $high_y > $height + 1e-9} {
            lappend problems "$name paint $low_x $low_y $high_x $high_y leaves its frame $width x $height"
        }
    }
    join $problems \n
} -result {}

test leaf-families {nfet fingers in two widths and a pfet finger at L 0.35 um} -body {
    set names [lmap path [glob cells/*_finger_*.mag] { file rootname [file tail $path] }]
    set nfet_widths [lsort -unique [lmap name $names { if {![regexp {^nfet_finger_w([0-9p]+)_} $name -> width]} continue; set width }]]
    list [expr {[llength $nfet_widths] >= 2}] [expr {[lsearch -glob $names pfet_finger_*_l0p35] >= 0}]
} -result {1 1}

# Hand value: 2 x (0.1 + 0.17 + 0.055) + 1 = 1.65 um across, so units abut
# at the same pitch as the frame
test leaf-decap {the decap unit is 1.65 um across and has its own schematic} -body {
    set decap [grid::decap_frame 2 1]
    set schematic [read_text cells/decap_nfet_w2_l1.spice]
    list [dict get $decap width] [regexp {\nXM0 vss vdd vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1\n} $schematic]
} -result {1.650 1}

# Hand values: a W 6 um finger has 0.6 um tap stripes on both long sides,
# 0.15 um from the stripe to the diffusion below and 0.65 um above for the
# gate strap, so 0.6 + 0.15 + 6 + 0.65 + 0.6 = 8 um; its pitch is L plus a
# contact and two contact-to-gate spaces, 2 + 0.17 + 0.11 = 2.28, 2.3 on the grid
test leaf-capacitor {the capacitor finger is 2.3 um by 8 um, with dummy and end cells} -body {
    set frame [grid::capacitor_frame 6 2]
    list [dict get $frame pitch] [dict get $frame height] \
        [lmap name {capacitor_finger_w6_l2 capacitor_dummy_w6_l2 capacitor_end_w6} { file isfile cells/$name.mag }]
} -result {2.300 8.000 {1 1 1}}

# Hand value: 10.24 um of body between two heads of 2.18 um, 14.6 um, at a
# pitch of 0.35 um plus the 0.51 um space of the 0p69 segment, 0.9 on the grid
test leaf-resistor-0p35 {the 0p35 segment is 0.9 um by 14.6 um and extracts at l 10.4 um} -body {
    list [grid::resistor 0p35 pitch] [grid::resistor_height 0p35] [grid::resistor 0p35 length] \
        [file isfile cells/resistor_w0p35_l10p4.mag]
} -result {0.9 14.600 10.4 1}

test leaf-narrow {the 0.5 um fingers have end cells and no dummies} -body {
    lmap name {nfet_finger_w0p5_l0p15 nfet_end_w0p5 nfet_dummy_w0p5_l0p15 pfet_finger_w0p5_l0p35 pfet_end_w0p5 pfet_dummy_w0p5_l0p35} {
        file isfile cells/$name.mag
    }
} -result {1 1 0 1 1 0}

cleanupTests
