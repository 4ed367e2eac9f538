# Coupling capacitor C-V bench and report

source [file join [file dirname [info script]] helpers.tcl]
source benches/cap_report.tcl

set steps {m0p4 m0p3 m0p2 m0p1 zero p0p1 p0p2 p0p3 p0p4}

# Run ngspice on run.sp in a folder, then remove the folder: a list of exit status and output
proc run_folder {folder} {
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    file delete -force $folder
    if {[llength [cap_report::errors $output]]} {
        set status 1
    }
    return [list $status $output]
}

# Run the bench on stand-in cells
proc run_standins {standins {params {}}} {
    set folder [scratch]
    set lines [split [read_text benches/cap_cv.sp] \n]
    fileutil::writeFile [file join $folder run.sp] \
        "* cap_cv.sp on stand-in cells\n.param vdd = 1.2\n$standins\n$params\n[join [lrange $lines 1 end] \n]"
    fileutil::writeFile [file join $folder .spiceinit] "set num_threads=1\n"
    return [run_folder $folder]
}

# One figure, which must be printed exactly once
proc figure {output name} {
    set values [printed $output $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc rounded {values} {
    lmap value $values { format %.3f $value }
}

# Hand value: 6 um x 2 um = 12 um2 a finger, at the 2.1 fF/um2 of depletion at
# 0 V the study found, is 25.2 fF. The limit is 20 % either way, 20.16 to 30.24 fF.
proc near_estimate {finger} {
    set estimate [expr {6 * 2 * 2.1}]
    return [expr {abs($finger - $estimate) <= 0.2 * $estimate}]
}

set ideal [read_text tests/cases/cap_cv_ideal.spice]
set junctions [read_text tests/cases/cap_cv_junctions.spice]
set output_text [read_text tests/cases/cap_cv_output.txt]

# Bench on stand-in cells

# Hand values: 500 fF plate to plate at every step, 25 fF for each of 20
# fingers. The well reads 40 fF to ground and 0.35 fF to the other well, and
# the 3 fF from the gate plate to ground counts nowhere.
test cap_cv-ideal {ideal capacitors read exactly per capacitor, per finger and for the well} -body {
    lassign [run_standins $ideal] status output
    set caps [lmap step $steps { figure $output cap_${step}_ff }]
    set fingers [lmap step $steps { figure $output finger_${step}_ff }]
    puts "  ideal stand-in: [figure $output cap_zero_ff] fF, well [figure $output well_ff] fF"
    list $status [lsort -unique [rounded $caps]] [lsort -unique [rounded $fingers]] \
        [rounded [lmap name {cap_zero_ff finger_zero_ff cap_least_ff cap_greatest_ff spread_pct well_ff fingers} { figure $output $name }]]
} -result {0 500.000 25.000 {500.000 25.000 500.000 500.000 0.000 40.350 20.000}}

# Hand values: 500 / sqrt(1.4) = 422.577 fF and 500 / sqrt(0.6) = 645.497 fF
# at the ends, a spread of 222.920 / 500 = 44.584 %.
test cap_cv-rising {a capacitance that grows with the voltage across gives its least at -0.4 V} -body {
    lassign [run_standins $junctions ".param rising = 500f falling = 0"] status output
    set low [figure $output cap_m0p4_ff]
    set high [figure $output cap_p0p4_ff]
    puts "  rising: $low fF at -0.4 V, $high fF at +0.4 V"
    list $status [expr {$low < $high}] [rounded [lmap name {cap_least_ff cap_greatest_ff spread_pct} { figure $output $name }]]
} -result {0 1 {422.577 645.497 44.584}}

test cap_cv-falling {a capacitance that shrinks with the voltage across gives its least at +0.4 V} -body {
    lassign [run_standins $junctions ".param rising = 0 falling = 500f"] status output
    set low [figure $output cap_m0p4_ff]
    set high [figure $output cap_p0p4_ff]
    puts "  falling: $low fF at -0.4 V, $high fF at +0.4 V"
    list $status [expr {$low > $high}] [rounded [lmap name {cap_least_ff cap_greatest_ff spread_pct} { figure $output $name }]]
} -result {0 1 {422.577 645.497 44.584}}

# Hand values: 300 / sqrt(1 - V) + 200 / sqrt(1 + V) is 496.857 fF at -0.1 V,
# its least step, and 556.329 fF at +0.4 V, a spread of 11.894 %.
test cap_cv-dip {the least inside the sweep is found, as the device has it} -body {
    lassign [run_standins $junctions ".param rising = 300f falling = 200f"] status output
    list $status [rounded [lmap name {cap_m0p1_ff cap_least_ff cap_greatest_ff spread_pct} { figure $output $name }]]
} -result {0 {496.857 496.857 556.329 11.894}}

test cap_cv-missing {a missing cell stops the run} -body {
    lindex [run_standins [string map {cap_pair_20 cap_pair_8} $ideal]] 0
} -result 1

test cap_cv-garbled {a garbled value in the cell stops the run} -body {
    set garbled [string map {"cplate_a ga wa 500f" "cplate_a ga wa five hundred"} $ideal]
    if {$garbled eq $ideal} {
        error "the stand-in text to garble was not found"
    }
    lindex [run_standins $garbled] 0
} -result 1

test cap_cv-open {a gate plate that reaches no well plate reads no capacitance and stops the run} -body {
    set open [string map {"cplate_a ga wa 500f" "cplate_a ga 0 500f"} $ideal]
    lassign [run_standins $open] status output
    list $status [regexp {reads no capacitance at step m0p4} $output] [printed $output spread_pct]
} -result {1 1 {}}

test cap_cv-negative-well {a negative well capacitance stops the run} -body {
    set negative [string map {"cwell_a wa 0 40f" "cwell_a wa 0 -40f"} $ideal]
    lassign [run_standins $negative] status output
    list $status [regexp {well plate of capacitor a reads no valid capacitance} $output] [printed $output well_ff]
} -result {1 1 {}}

# Hand estimate

test cap_cv-estimate-limits {readings just past 20 % of the estimate, and a factor of 2, fail} -body {
    lmap finger {25.2 30.23 30.25 20.17 20.15 12.6 50.4} { near_estimate $finger }
} -result {1 1 0 1 0 0 0}

test cap_cv-estimate {the schematic at tt reads within 20 % of the hand estimate a finger at 0 V} -body {
    set folder [scratch]
    cap_report::prepare tt $folder build/spice/cap_pair_20.spice
    lassign [run_folder $folder] status output
    set finger [figure $output finger_zero_ff]
    puts "  schematic at tt: $finger fF a finger at 0 V, estimate 25.2 fF"
    list $status [near_estimate $finger]
} -result {0 1}

# Report script

test cap_cv-report-missing {the report stops on a missing netlist and says how to make it} -body {
    set folder [scratch]
    set status [catch {exec [info nameofexecutable] benches/cap_report.tcl 1 [file join $folder cap_pair_20.spice] 2>@1} message]
    file delete -force $folder
    list $status [regexp {no extracted netlist} $message] [regexp {signoff extract signoff/primitives.toml cap_pair_20} $message]
} -result {1 1 1}

test cap_cv-report-figures {the report reads every figure of a whole output} -body {
    set figures [cap_report::figures $output_text test]
    list [dict size $figures] [dict get $figures cap_zero_ff] [dict get $figures well_ff]
} -result {23 500 40.35}

test cap_cv-report-lacking {output that lacks a figure stops the report} -body {
    set cut [regsub -line {^well_ff = .*$} $output_text {}]
    list [catch {cap_report::figures $cut test} message] $message
} -result {1 {cap_report: test: ngspice printed no well_ff}}

test cap_cv-report-garbled {a figure that is not a number stops the report} -body {
    set results {}
    foreach value {3.1.4 nan -inf {}} {
        set garbled [regsub -line {^spread_pct = .*$} $output_text "spread_pct = $value"]
        lappend results [catch {cap_report::figures $garbled test} message] [string match "*spread_pct is '$value', not a number" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test cap_cv-report-twice {a figure printed twice stops the report} -body {
    catch {cap_report::figures "$output_text\ncap_zero_ff = 501" test} message
} -result 1

test cap_cv-report-errors {an ngspice error line voids a run} -body {
    list [llength [cap_report::errors $output_text]] \
        [llength [cap_report::errors "Error: unknown subckt: xcap_zero ga_zero gb wa_zero wb cap_pair_20\n$output_text"]]
} -result {0 1}

# Hand value: (716.7 - 540) / 568.9 = 31.060 %
test cap_cv-report-spread {the spread is the same in either order} -body {
    list [rounded [cap_report::spread {540 716.7 568.9} 568.9]] [rounded [cap_report::spread {716.7 568.9 540} 568.9]]
} -result {{540.000 716.700 31.060} {540.000 716.700 31.060}}

test cap_cv-report-well {a well just under 1 fF, as on the schematic, is refused} -body {
    set results {}
    foreach well {1.0 0.99 2.29e-14 0} {
        lappend results [catch {cap_report::check_well [dict create tt [dict create well_ff $well]] test.spice}]
    }
    set results
} -result {0 1 1 1}

cleanupTests
