# Magic layout reader of the checks

namespace eval mag {
    # Magic lambda of sky130A, nm
    variable lambda 10
}

# Read a .mag file: scale in um and nm per unit, uses, rectangles by layer and properties
# Every line must be one that the checks understand, so that a file they would
# misread fails instead. Arrayed uses are refused for the same reason.
proc mag::read {who path} {
    variable lambda
    if {![file isfile $path]} {
        error "$who: no layout $path"
    }
    set lines [split [read_file $path] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$who: $path is not a Magic layout"
    }
    if {[lindex $lines 1] ne "tech sky130A"} {
        error "$who: $path is not drawn in sky130A: [lindex $lines 1]"
    }

    set nm $lambda
    set layer {}
    set uses {}
    set rects {}
    set properties {}
    set use {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$denominator == 0 || ($lambda * $numerator) % $denominator} {
                error "$who: $path has a scale off the 1 nm grid: $line"
            }
            set nm [expr {$lambda * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer eq "end"} {
                break
            }
        } elseif {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> cell instance folder]} {
            set use [list $cell $instance $folder]
        } elseif {[string match "use *" $line]} {
            error "$who: $path has a use line without an instance name: $line"
        } elseif {[string match "array *" $line]} {
            error "$who: $path has an arrayed use, which the checks do not read: $line"
        } elseif {[string match "transform *" $line]} {
            set numbers [lrange $line 1 end]
            if {[llength $numbers] != 6 || ![string is list $numbers] || [lsearch -not -regexp $numbers {^-?\d+$}] >= 0} {
                error "$who: $path has a garbled transform: $line"
            }
            if {$use eq ""} {
                error "$who: $path has a transform outside a use: $line"
            }
            lappend uses [list {*}$use $numbers]
            set use {}
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string (\S+) (.*)$} $line -> key value]} {
            dict set properties $key $value
        } elseif {![regexp {^(timestamp -?\d+|box( -?\d+){4}|[rf]label .*|port .*)$} $line]} {
            error "$who: $path line $number is not read: $line"
        }
    }
    if {$use ne ""} {
        error "$who: $path has a use of [lindex $use 0] without a transform"
    }
    return [dict create scale [expr {$nm / 1000.0}] nm $nm uses $uses rects $rects properties $properties]
}

# Path of a cell's layout in the first folder that holds it
proc mag::find {who name folders} {
    set tried {}
    foreach folder $folders {
        if {$folder eq ""} {
            continue
        }
        set candidate [file join $folder $name.mag]
        if {$candidate in $tried} {
            continue
        }
        lappend tried $candidate
        if {[file isfile $candidate]} {
            return $candidate
        }
    }
    error "$who: no layout of $name ([join $tried {, }])"
}

proc mag::read_file {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Transform of a use, a b c d e f, with its offset c f turned into nm
proc mag::transform {numbers nm} {
    lassign $numbers a b c d e f
    return [list $a $b [expr {$c * $nm}] $d $e [expr {$f * $nm}]]
}

# Apply an outer transform after an inner one, both with offsets in nm
proc mag::compose {outer inner} {
    lassign $outer a1 b1 c1 d1 e1 f1
    lassign $inner a2 b2 c2 d2 e2 f2
    return [list [expr {$a1 * $a2 + $b1 * $d2}] [expr {$a1 * $b2 + $b1 * $e2}] [expr {$a1 * $c2 + $b1 * $f2 + $c1}] \
        [expr {$d1 * $a2 + $e1 * $d2}] [expr {$d1 * $b2 + $e1 * $e2}] [expr {$d1 * $c2 + $e1 * $f2 + $f1}]]
}

# Place a rectangle in nm by a transform with its offset in nm
proc mag::apply {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# A rectangle in file units, in nm
proc mag::scaled {rect nm} {
    return [lmap value $rect { expr {$value * $nm} }]
}
