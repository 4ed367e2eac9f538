# Bench figures on extracted cells against hand values

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl

# Run one bench through signoff at tt and return the lines of its log
proc signoff_sim {bench args} {
    puts "  signoff sim $bench $args"
    if {[catch {exec signoff sim signoff/primitives.toml $bench --corner tt {*}$args 2>@1} output]} {
        error "signoff sim $bench failed: [lrange [split $output \n] end-3 end]"
    }
    set log build/signoff/primitives.sim.$bench/spec/$bench/tt/run.log
    if {![file isfile $log]} {
        error "no log $log"
    }
    return [split [read_text $log] \n]
}

# Sum of the wiring capacitors on one net of an extracted netlist, in fF
proc wiring {path net} {
    if {![file isfile $path]} {
        error "no extracted netlist $path"
    }
    set total 0.0
    set found 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Cw\d+ (\S+) (\S+) (\S+)$} $line -> a b value]} {
            if {$net in [list $a $b]} {
                set total [expr {$total + $value * 1e15}]
                incr found
            }
        }
    }
    if {!$found} {
        error "no wiring capacitor on $net in $path"
    }
    return $total
}

# Drain capacitance of the fingers on one drain net of an ABBA nfet pair at
# tt, in fF. The coefficients are those of the kit's nfet_01v8_lvt bin for W 1
# um and L 0.15 um (cjs, cjsws, cjswgs with their grading and built-in
# voltages, cgdo and cf), and the junction is reverse biased by vdd / 2.
proc drain_by_hand {fingers width length reverse} {
    set pitch [grid::finger_pitch $length]
    set regions [expr {$fingers / 2}]
    set gap [expr {$pitch - $length}]

    # area, field edges and gate edges of the shared drain regions
    set area [expr {$regions * $gap * $width}]
    set field [expr {$regions * 2 * $gap}]
    set gate_edge [expr {$regions * 2 * $width}]

    set junction [expr {1.21 * $area * pow(1 + $reverse / 0.7477, -0.42197)}]
    set sidewall [expr {0.0323 * $field * pow(1 + $reverse / 0.1, -0.001)}]
    set gate_side [expr {0.1795 * $gate_edge * pow(1 + $reverse / 0.79644, -0.8)}]
    set overlap [expr {(0.2393 + 0.01) * $fingers * $width}]
    puts [format "  by hand: area %.3f um2 %.3f fF, field edge %.2f um %.3f fF, gate edge %.2f um %.3f fF, overlap %.3f fF" \
        $area $junction $field $sidewall $gate_edge $gate_side $overlap]
    return [expr {$junction + $sidewall + $gate_side + $overlap}]
}

test extracted-balance {both drain capacitances of pair_nfet_abba agree with the hand value within 10 %} -body {
    set lines [signoff_sim balance]
    set line [lsearch -inline -regexp $lines {^pair_nfet_abba: c_a}]
    if {![regexp {c_a (\S+) fF, c_b (\S+) fF} $line -> measured_a measured_b]} {
        error "the balance bench printed no capacitances for pair_nfet_abba"
    }
    set netlist build/signoff/primitives.sim.balance/netlists/pair_nfet_abba.spice
    set device [drain_by_hand 4 1 0.15 0.6]
    set hand_a [expr {$device + [wiring $netlist da]}]
    set hand_b [expr {$device + [wiring $netlist db]}]
    puts [format "  da: bench %.3f fF, hand %.3f fF; db: bench %.3f fF, hand %.3f fF" $measured_a $hand_a $measured_b $hand_b]
    list [expr {abs($measured_a / $hand_a - 1) < 0.1}] [expr {abs($measured_b / $hand_b - 1) < 0.1}]
} -result {1 1}

# Width of the input and output fingers of a mirror, from its schematic
proc mirror_widths {name} {
    set input 0.0
    set output 0.0
    foreach line [split [read_text build/spice/$name.spice] \n] {
        if {[regexp {^X\S+ (\S+) in (\S+) \S+ \S+ W=([0-9.]+)} $line -> d s w]} {
            if {"out" in [list $d $s]} {
                set output [expr {$output + $w}]
            } elseif {"in" in [list $d $s]} {
                set input [expr {$input + $w}]
            }
        }
    }
    if {$input == 0 || $output == 0} {
        error "no input or output finger in build/spice/$name.spice"
    }
    return [list $input $output]
}

test extracted-mirror {each mirror's ratio at tt without mismatch is its width ratio within 0.5 %} -body {
    set lines [signoff_sim mirror --samples 0]
    set failures {}
    foreach name {mirror_1to1 mirror_1to4 mirror_2to3} {
        set line [lsearch -inline -regexp $lines "^$name: ratio"]
        if {![regexp {ratio (\S+) against} $line -> ratio]} {
            error "the mirror bench printed no ratio for $name"
        }
        lassign [mirror_widths $name] input output
        set widths [expr {$output / $input}]
        puts [format "  %s: bench %.4f, widths %.1f / %.1f um = %.4f" $name $ratio $output $input $widths]
        if {abs($ratio / $widths - 1) > 0.005} {
            lappend failures $name
        }
    }
    set failures
} -result {}

# The sign-off's LVS does not compare resistor bodies, so the extracted length
# of every segment is held to the schematic's here
test extracted-resistor-length {every extracted segment of the resistor pairs has the schematic's length} -body {
    set names {resistor_pair_2 0p69 resistor_pair_4 0p69 resistor_pair_8 0p69
        resistor_pair_0p35_s1 0p35 resistor_pair_0p35_s2 0p35 resistor_pair_0p35_s16 0p35}
    if {[catch {exec signoff extract signoff/primitives.toml {*}[dict keys $names] 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set found {}
    dict for {name kind} $names {
        set model [grid::resistor $kind model]
        set lengths {}
        foreach line [split [read_text build/extracted/$name.spice] \n] {
            if {[regexp {^X\S+ \S+ \S+ \S+ (\S+) .*l=([0-9.]+)} $line -> found_model length]} {
                if {$found_model ne $model} {
                    error "$name holds $found_model, not $model"
                }
                lappend lengths $length
            }
        }
        puts "  $name: [llength $lengths] segments, l = [lsort -unique $lengths]"
        lappend found [llength $lengths] [lsort -unique $lengths]
    }
    set found
} -result [list 6 5.2 10 5.2 18 5.2 4 10.4 6 10.4 34 10.4]

cleanupTests
