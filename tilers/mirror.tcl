# Ratioed current mirror tiler

namespace eval mirror {
    variable defaults [dict create \
        device nfet ratio 1:4 width 2 length 0.5 \
        sensitive 0 kit sky130A folder build]
}

# Check parameters before anything is drawn
proc mirror::check {name options} {
    variable defaults
    set params [grid::parameters mirror $name $defaults $options]
    set ratio [dict get $params ratio]
    if {![regexp {^(\d+):(\d+)$} $ratio -> input output]
        || [scan $input %d] < 1 || [scan $output %d] < 1} {
        error "mirror: ratio must be two whole numbers of two-finger units of at least 1, as 1:4, not '$ratio'"
    }
    dict set params input [scan $input %d]
    dict set params output [scan $output %d]

    # the pair rules hold for the device, widths and leaves
    set pair_options [dict create device [dict get $params device] pattern abab fingers 2 \
        width [dict get $params width] length [dict get $params length] kit [dict get $params kit]]
    if {[catch {pair::check $name $pair_options} message]} {
        error [regsub {^pair:} $message {mirror:}]
    }
    dict set params dummies 1
    set units [expr {[dict get $params input] + [dict get $params output]}]
    grid::check_bound mirror {*}[pair::extent abab $units [dict get $params width] [dict get $params length] 1]
    return $params
}

# Order of units along the row, A for the input device and B for the output
# device, as a palindrome wherever the counts allow one
proc mirror::units {input output} {
    set total [expr {$input + $output}]
    set centre {}
    set half_a [expr {$input / 2}]
    set half_b [expr {$output / 2}]
    if {$input % 2 && $output % 2} {
        # no palindrome: interleave and accept an offset of up to one unit
        set order {}
        for {set index 0} {$index < $total} {incr index} {
            set a_due [expr {($index + 1) * $input / double($total)}]
            set a_placed [llength [lsearch -all $order A]]
            lappend order [expr {$a_placed < round($a_due) ? "A" : "B"}]
        }
        return [list $order 0]
    }
    if {$input % 2} {
        set centre A
    } elseif {$output % 2} {
        set centre B
    }

    # spread the half of each device evenly, the smaller count towards the centre
    set half_total [expr {$half_a + $half_b}]
    set minority [expr {$half_a <= $half_b ? "A" : "B"}]
    set majority [expr {$minority eq "A" ? "B" : "A"}]
    set few [expr {min($half_a, $half_b)}]
    set left {}
    for {set index 0} {$index < $half_total} {incr index} {
        set due [expr {int(floor(($index + 1) * $few / double($half_total) + 1e-9))}]
        set placed [llength [lsearch -all $left $minority]]
        lappend left [expr {$placed < $due ? $minority : $majority}]
    }
    return [list [concat $left $centre [lreverse $left]] 1]
}

# Tie a source track to the rail columns of both dummies
proc mirror::source_tie {row total_width} {
    set y [dict get $row tracks s]
    set half [expr {[grid::frame track_line] / 2.0}]
    set column [expr {[grid::rule via1] / 2.0 + [grid::rule via1_end]}]
    set right [expr {$total_width - $column}]
    grid::paint metal2 $column [expr {$y - $half}] [dict get $row first] [expr {$y + $half}]
    grid::paint metal2 [dict get $row last] [expr {$y - $half}] $right [expr {$y + $half}]
    grid::place_origin via_m1_m2 tie_left $column $y
    grid::place_origin via_m1_m2 tie_right $right $y
}

proc mirror::build {name args} {
    set params [check $name $args]
    dict with params {}
    set rail [grid::device $device rail]
    lassign [units $input $output] unit_order centred
    set order {}
    foreach unit $unit_order {
        lappend order $unit $unit
    }
    set pattern [expr {$centred ? "abba" : "abab"}]
    puts "arutile: mirror $name: $device W $width L $length, $input:$output units of two fingers, [join $unit_order {}]"

    grid::start $name
    set drawn [pair::layout $params [list $order]]
    set row [lindex [dict get $drawn rows] 0]

    # one gate: both straps joined at the left, and the input drain tied to it
    lassign [pair::stub_x $row left] in_left left
    pair::gate_stub ga 0 [dict get $row top_strap] $in_left $left
    pair::gate_stub gb 0 [dict get $row bottom_strap] $in_left $left
    pair::riser g $left [dict get $row bottom_strap] [dict get $row top_strap]
    pair::link $row bottom [pair::middle $row]

    # sources on the rail
    source_tie $row [dict get $row width]

    # ports on their access pads: in at the top of the gate riser, out on the
    # db track right of the middle, the rail beyond the right end
    grid::access_port in 1 metal3 $left [dict get $row top_strap] top
    set boxes [pair::obstacles [list $row]]
    set x [pair::free_spot $boxes $row db [expr {[pair::middle $row] + [pair::riser_pitch]}] 1]
    grid::access_port out 2 metal2 {*}$x top
    lassign [pair::stub_x $row right] in_right right
    grid::access_port $rail 3 metal1 [pair::rail_x $right [dict get $drawn span] {}] [pair::rail_y] bottom

    property generator tilers/mirror.tcl
    property device $device
    property pattern $pattern
    property ratio "$input $output"
    property sensitive $sensitive
    grid::finish $name [file join $folder mag]

    set map [dict create da in db out ga in gb in s $rail]
    spice::write [file join $folder spice $name.spice] $name [list in out $rail] \
        [pair::devices [dict get $drawn rows] $params $map] "tilers/mirror.tcl"
}
