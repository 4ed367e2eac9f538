# Tapered inverter chain tiler

namespace eval chain {
    variable defaults [dict create \
        stages {{0.5 2.5} {1.5 4.5} {6 17} {14 48}} \
        sensitive 0 kit sky130A folder build]

    # device length of each side, um
    variable lengths [dict create nfet 0.15 pfet 0.35]

    # diffusion ahead of a row's first contact column, um
    variable lead 0.05

    # gap between the nfet and pfet rows, which keeps the gate contacts' nitride cuts apart, um
    variable row_gap 0.1

    # output line beside each stage and the clearances of the stage joins, um
    variable output_x 0.35
    variable output_width 0.2
    variable stage_gap 0.7
    variable input_x 0.16
}

# Leaf widths of a device that have both a finger and an end cell
proc chain::leaf_widths {device} {
    variable lengths
    set length [dict get $lengths $device]
    set widths {}
    foreach path [glob -nocomplain cells/${device}_finger_w*_l[grid::size_name $length].mag] {
        if {![regexp {_w([0-9p]+)_l} [file tail $path] -> name]} {
            continue
        }
        set width [string map {p .} $name]
        if {[file isfile [file join cells [grid::finger_name $device end $width 0].mag]]} {
            lappend widths $width
        }
    }
    return [lsort -real $widths]
}

# Split a width into whole fingers of the widest leaf that divides it
proc chain::fingers {device width} {
    foreach leaf [lreverse [leaf_widths $device]] {
        set count [expr {round($width / $leaf)}]
        if {$count >= 1 && abs($count * $leaf - $width) < 1e-6} {
            return [list $leaf $count]
        }
    }
    return {}
}

# Check parameters before anything is drawn
proc chain::check {name options} {
    variable defaults
    set params [grid::parameters chain $name $defaults $options]
    set stages [dict get $params stages]
    if {[catch {llength $stages} count]} {
        error "chain: stages must be a list of {Wn Wp} in um, not '$stages'"
    }
    if {$count < 1} {
        error "chain: no stage; give stages as a list of {Wn Wp} in um"
    }

    set split {}
    set number 0
    foreach stage $stages {
        incr number
        if {[catch {llength $stage} size] || $size != 2} {
            error "chain: stage $number gives '$stage'; each stage needs an nfet and a pfet width in um"
        }
        set sides {}
        foreach device {nfet pfet} width $stage {
            if {![string is double -strict $width] || $width <= 0} {
                error "chain: stage $number $device width must be a positive number of um, not '$width'"
            }
            set wmin [grid::device $device wmin]
            if {$width < $wmin - 1e-9} {
                error "chain: stage $number $device width $width um is under the $device minimum of $wmin um"
            }
            set fingers [fingers $device $width]
            if {$fingers eq ""} {
                error "chain: stage $number $device width $width um is not a whole number of fingers of the leaf widths [join [leaf_widths $device] {, }] um"
            }
            lappend sides $fingers
        }
        lappend split $sides
    }
    dict set params fingers $split
    grid::check_bound chain {*}[extent $split]
    return $params
}

# Frame of the stages and tap rows, width and height in um, from each stage's
# leaf width and finger count on both sides
proc chain::extent {fingers} {
    variable lengths
    variable lead
    variable stage_gap
    variable row_gap
    set end [grid::frame end_width]
    set x 0
    set tallest {nfet 0 pfet 0}
    foreach stage $fingers {
        set right 0
        foreach device {nfet pfet} side $stage {
            lassign $side leaf count
            set pitch [grid::finger_pitch [dict get $lengths $device]]
            set right [expr {max($right, $lead + $count * $pitch + $end)}]
            dict set tallest $device [expr {max([dict get $tallest $device], [grid::cell_height $leaf])}]
        }
        set x [expr {$x + $right + $stage_gap}]
    }
    set step [grid::frame tap_length]
    set taps [expr {ceil($x / $step - 1e-6) * $step}]
    set height [expr {2 * [grid::frame tap_height] + [dict get $tallest nfet] + $row_gap + [dict get $tallest pfet]}]
    return [list $taps $height]
}

# Draw one row of a stage: fingers, end column, rail ties and the drain track
# The nfet row hangs from its line and the pfet row stands on its own line
# upside down, so both gate straps face the gap between them. The straps on
# the rail side carry no gate and are tied to the rail with the source columns.
proc chain::row {device stage start line leaf count} {
    variable lengths
    variable lead
    set length [dict get $lengths $device]
    set pitch [grid::finger_pitch $length]
    set height [grid::cell_height $leaf]
    set head [grid::frame head]
    set overhang [grid::frame column_overhang]
    set contact [grid::frame contact_x]
    set licon [grid::rule licon]
    set metal [expr {[grid::frame strap_licon] - [grid::rule m1_mcon]}]
    if {$device eq "nfet"} {
        set base [expr {$line - $height}]
        set orient N
        set side -1
        set edge [expr {$base + $head}]
    } else {
        set base $line
        set orient v
        set side 1
        set edge [expr {$base + $head + $leaf}]
    }
    set letter [string index $device 0]

    # lead diffusion, since the row has no dummy
    set x [expr {$start + $lead}]
    set diff_low [expr {min($edge, $edge - $side * $leaf)}]
    grid::paint [grid::device $device diff] $start $diff_low $x [expr {$diff_low + $leaf}]

    # fingers and the end column
    for {set finger 0} {$finger < $count} {incr finger} {
        grid::place [grid::finger_name $device finger $leaf $length] ${letter}_${stage}_$finger \
            [expr {$x + $finger * $pitch}] $base $orient [list $pitch $height]
    }
    set end [grid::frame end_width]
    grid::place [grid::finger_name $device end $leaf 0] ${letter}_${stage}_end \
        [expr {$x + $count * $pitch}] $base $orient [list $end $height]
    set right [expr {$x + $count * $pitch + $end}]

    # tie the outer strap and the source columns to the rail
    set strap_inner [expr {$edge + $side * $metal}]
    set strap_outer [expr {$edge + $side * ($metal + $licon + 2 * [grid::rule m1_mcon])}]
    set li_inner [expr {$edge + $side * [grid::frame strap_licon]}]
    set li_outer [expr {$li_inner + $side * $licon}]
    set drains {}
    for {set column 0} {$column <= $count} {incr column} {
        set left [expr {$x + $column * $pitch}]
        if {$column % 2} {
            lappend drains [expr {$left + $contact + $licon / 2.0}]
            continue
        }
        set column_end [expr {$edge + $side * $overhang}]
        grid::paint metal1 $left [expr {min($column_end, $strap_inner)}] [expr {$left + [grid::frame column]}] [expr {max($column_end, $strap_inner)}]
        set cut [expr {$left + $contact}]
        grid::paint mcon $cut [expr {min($li_inner, $li_outer)}] [expr {$cut + $licon}] [expr {max($li_inner, $li_outer)}]
    }
    return [dict create right $right drains $drains strap_outer $strap_outer \
        track [expr {$edge - $side * $leaf / 2.0}]]
}

proc chain::build {name args} {
    variable lengths
    variable row_gap
    variable output_x
    variable output_width
    variable stage_gap
    variable input_x
    set params [check $name $args]
    dict with params {}
    set tap_height [grid::frame tap_height]
    set widths [lmap stage $fingers { lmap side $stage { lindex $side 0 } }]
    set tallest_n [tcl::mathfunc::max {*}[lmap pair $widths { grid::cell_height [lindex $pair 0] }]]
    set tallest_p [tcl::mathfunc::max {*}[lmap pair $widths { grid::cell_height [lindex $pair 1] }]]
    set lines [dict create nfet [expr {$tap_height + $tallest_n}]]
    dict set lines pfet [expr {[dict get $lines nfet] + $row_gap}]
    set line [expr {[dict get $lines nfet] + $row_gap / 2.0}]
    set vdd_row [expr {[dict get $lines pfet] + $tallest_p}]
    set total_height [expr {$vdd_row + $tap_height}]
    puts "arutile: chain $name: [llength $fingers] stages, [join [lmap stage $stages { join $stage / }] {, }] um"

    grid::start $name
    set half_track [expr {[grid::frame track_line] / 2.0}]
    set half_line [expr {$output_width / 2.0}]
    set pad_x [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set pad_y [expr {[grid::rule via1] / 2.0}]
    set band [expr {[grid::frame head] - [grid::frame strap_licon] + [grid::rule m1_mcon]}]
    set x 0
    set devices {}
    set input in
    set number 0
    foreach stage $fingers {
        incr number
        set output [expr {$number == [llength $fingers] ? "out" : "n$number"}]
        lassign $stage nside pside
        puts "arutile:   stage $number: nfet [lindex $nside 1] x [lindex $nside 0] um, pfet [lindex $pside 1] x [lindex $pside 0] um"

        # rows of both devices
        set rows {}
        foreach device {nfet pfet} side [list $nside $pside] {
            lassign $side leaf count
            dict set rows $device [row $device $number $x [dict get $lines $device] $leaf $count]
        }
        set right [tcl::mathfunc::max [dict get $rows nfet right] [dict get $rows pfet right]]

        # rail fills from the outer straps into the tap rows
        set nrow [dict get $rows nfet]
        set prow [dict get $rows pfet]
        grid::paint metal1 $x [expr {$tap_height / 2.0}] [dict get $nrow right] [dict get $nrow strap_outer]
        grid::paint metal1 $x [dict get $prow strap_outer] [dict get $prow right] [expr {$vdd_row + $tap_height / 2.0}]

        # gate band joining both gate straps
        grid::paint metal1 $x [expr {[dict get $lines nfet] - $band}] $right [expr {[dict get $lines pfet] + $band}]

        # drain tracks and the output line beside the stage
        set out_x [expr {$right + $output_x}]
        foreach device {nfet pfet} {
            set row [dict get $rows $device]
            set y [dict get $row track]
            set drains [dict get $row drains]
            for {set index 0} {$index < [llength $drains]} {incr index} {
                grid::place_origin via_m1_m2 ${device}_drain_${number}_$index [lindex $drains $index] $y
            }
            set first [lindex $drains 0]
            grid::paint metal2 [expr {$first - $pad_x}] [expr {$y - $half_track}] [expr {$out_x + $half_line}] [expr {$y + $half_track}]
        }
        grid::paint metal2 [expr {$out_x - $half_line}] [expr {[dict get $nrow track] - $half_track}] \
            [expr {$out_x + $half_line}] [expr {[dict get $prow track] + $half_track}]

        # input: a via on the gate band, joined to the last output line
        grid::place_origin via_m1_m2 input_$number [expr {$x + $input_x}] $line
        if {$number == 1} {
            grid::access_port in 1 metal2 [expr {$x + $input_x}] $line top
        } else {
            grid::paint metal2 [expr {$previous_out - $half_line}] [expr {$line - $pad_y}] [expr {$x + $input_x + $pad_x}] [expr {$line + $pad_y}]
        }

        # schematic devices, one a finger
        foreach device {nfet pfet} side [list $nside $pside] {
            lassign $side leaf count
            set rail [grid::device $device rail]
            set letter [string toupper [string index $device 0]]
            for {set finger 0} {$finger < $count} {incr finger} {
                lappend devices [dict create name X${letter}${number}_$finger pins [list $output $input $rail $rail] \
                    model [grid::device $device model] w $leaf l [dict get $lengths $device]]
            }
        }
        set previous_out $out_x
        set input $output
        set x [expr {$right + $stage_gap}]
    }
    grid::access_port out 2 metal2 $previous_out $line bottom

    # tap rows and the n-well
    set span [pair::taps nfet 0 0 $x]
    pair::taps pfet 1 $vdd_row $x
    grid::paint nwell -0.2 [dict get $lines pfet] [expr {$span + 0.2}] $total_height

    # rails at the left end, each between two taps and vdd clear of the input's route
    # The pads stay off the tap contacts, as the supply check cannot label a
    # contact under a via stack.
    set step [grid::frame tap_length]
    grid::access_port vdd 3 metal1 [expr {2 * $step}] [expr {$total_height - [pair::rail_y]}] top
    grid::access_port vss 4 metal1 $step [pair::rail_y] bottom

    property generator tilers/chain.tcl
    property stages $stages
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    spice::write [file join $folder spice $name.spice] $name {in out vdd vss} $devices "tilers/chain.tcl"
}
