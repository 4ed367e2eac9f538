# C-V report of the coupling capacitors

package require fileutil

namespace eval cap_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck benches/cap_cv.sp
    variable netlist build/extracted/cap_pair_20.spice
    variable folder build/cap_cv
    variable report tilers/cap_pair.md
    variable corners {tt ss ff}
    variable temp 27
    variable vdd 1.2

    # steps of the bench and the voltage across capacitor a, gate less well
    variable steps {m0p4 -0.4 m0p3 -0.3 m0p2 -0.2 m0p1 -0.1 zero 0.0 p0p1 0.1 p0p2 0.2 p0p3 0.3 p0p4 0.4}

    # finger area in um2 and the depletion capacitance the study found at 0 V, fF/um2
    variable finger_width 6
    variable finger_length 2
    variable study_ff_um2 2.1

    # least well capacitance of an extracted netlist, fF
    # The schematic has no n-well to substrate capacitance and reads about 1e-14 fF.
    variable least_well_ff 1.0

    # resistor and capacitor corners that go with each process corner
    variable rescap [dict create tt {nom nom typical} ss {high high high} ff {low low low}]

    # Use the start-up lines of the sign-off, one thread included
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

# Model header of one corner, as the sign-off writes it
proc cap_report::header {corner} {
    variable rescap
    variable temp
    variable vdd
    if {![dict exists $rescap $corner]} {
        error "cap_report: no models for corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "cap_report: PDK_ROOT is not set"
    }
    lassign [dict get $rescap $corner] res cap both
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]

    set title "* run at $corner, $vdd V, $temp C"
    if {$corner ne "tt"} {
        append title ", res $res, cap $cap"
    }
    set lines [list $title]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach name [list parameters_fet_$corner parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $models continuous $name.spice]"
    }
    lappend lines ".include [file join $models corners $corner.spice]"
    lappend lines ".include [file join $models corners $corner specialized_cells.spice]"
    lappend lines ".include [file join $models rescap res_${both}__cap_$both.spice]"
    lappend lines ".include [file join $models rescap res_${both}__cap_${both}__lin.spice]"
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Whole deck of one corner on the cells in cells.spice beside it
proc cap_report::deck {corner} {
    variable root
    variable deck
    set lines [split [fileutil::cat [file join $root $deck]] \n]
    return "[header $corner]\n.include cells.spice\n[join [lrange $lines 1 end] \n]"
}

# Write the start-up file and the deck into a run folder
proc cap_report::prepare {corner run netlist} {
    variable spiceinit
    file delete -force $run
    file mkdir $run
    file copy $netlist [file join $run cells.spice]
    fileutil::writeFile [file join $run .spiceinit] "[string trim [regsub -all -line {^\s+} $spiceinit {}]]\n"
    fileutil::writeFile [file join $run run.sp] "[deck $corner]\n"
}

# Lines of ngspice output that void a run
proc cap_report::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b(?!\s*=)|interrupted due to error|unable to open|undefined parameter|no such command|unknown subckt} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Figures the bench printed, every one required and numeric
proc cap_report::figures {text where} {
    variable steps
    set names {fingers cap_least_ff cap_greatest_ff spread_pct well_ff}
    foreach {step across} $steps {
        lappend names cap_${step}_ff finger_${step}_ff
    }

    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $printed $name]} {
                error "cap_report: $where: $name is printed twice"
            }
            dict set printed $name $value
        }
    }

    foreach name $names {
        if {![dict exists $printed $name]} {
            error "cap_report: $where: ngspice printed no $name"
        }
        set value [dict get $printed $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "cap_report: $where: $name is '$value', not a number"
        }
    }
    return $printed
}

# Least, greatest and their spread in percent of a reference value
proc cap_report::spread {values reference} {
    set sorted [lsort -real $values]
    set least [lindex $sorted 0]
    set greatest [lindex $sorted end]
    if {$reference <= 0} {
        error "cap_report: the spread needs a positive reference, not $reference"
    }
    return [list $least $greatest [expr {($greatest - $least) / $reference * 100.0}]]
}

# Refuse a netlist without the well, which only extraction adds
proc cap_report::check_well {results netlist} {
    variable least_well_ff
    dict for {corner figures} $results {
        set well [dict get $figures well_ff]
        if {$well < $least_well_ff} {
            error "cap_report: the well plate reads $well fF at $corner, under $least_well_ff fF. $netlist carries no well capacitance, so it is not an extracted netlist."
        }
    }
}

# Capacitance in fF between two nodes of a netlist's own capacitors
proc cap_report::wiring {netlist one other} {
    set total 0.0
    foreach line [split [fileutil::cat $netlist] \n] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        if {[lsort [list $first $second]] ne [lsort [list $one $other]]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "cap_report: $netlist: capacitor value '$value' is not a plain number"
        }
        set total [expr {$total + $value * 1e15}]
    }
    return $total
}

# Run ngspice at every corner, at most jobs at once: a dict of corner to figures
proc cap_report::run {netlist jobs} {
    variable root
    variable folder
    variable corners
    variable queue $corners
    variable running 0
    variable results {}
    variable failures {}
    set ::env(OMP_NUM_THREADS) 1

    foreach corner $corners {
        prepare $corner [file join $root $folder $corner] $netlist
    }
    start $jobs
    while {$running > 0} {
        vwait [namespace current]::running
        start $jobs
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

# Start queued runs up to the limit
proc cap_report::start {jobs} {
    variable root
    variable folder
    variable queue
    variable running
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue corner]
        set run [file join $root $folder $corner]

        # Start ngspice in its run folder, where it reads the start-up file
        set here [pwd]
        cd $run
        set channel [open |[list ngspice -b run.sp 2>@1] r]
        cd $here

        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::collect $channel $corner [clock milliseconds] {}]
        incr running
        puts "cap_report: $corner started"
        flush stdout
    }
}

# Gather the output of one run and judge it when ngspice exits
proc cap_report::collect {channel corner started text} {
    variable root
    variable folder
    variable running
    variable results
    variable failures
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list [namespace current]::collect $channel $corner $started $text]
        return
    }

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [file join $folder $corner run.log]
    fileutil::writeFile [file join $root $log] $text
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set errors [errors $text]
    if {$status} {
        set failure "cap_report: ngspice failed at $corner ($message), see $log"
        if {[llength $errors]} {
            append failure ": [lindex $errors 0]"
        }
    } elseif {[llength $errors]} {
        set failure "cap_report: ngspice reported an error at $corner, see $log: [lindex $errors 0]"
    } elseif {[catch {figures $text "$corner, $log"} figures]} {
        set failure $figures
    } else {
        set failure ""
        dict set results $corner $figures
    }

    if {$failure eq ""} {
        puts [format "cap_report: %s finished in %.1f s, %s fF at 0 V" $corner $seconds [dict get $figures cap_zero_ff]]
    } else {
        lappend failures $failure
        puts [format "cap_report: %s failed after %.1f s" $corner $seconds]
    }
    flush stdout
    incr running -1
}

# Text of the report
proc cap_report::markdown {netlist results} {
    variable deck
    variable corners
    variable steps
    variable temp
    variable vdd
    variable finger_width
    variable finger_length
    variable study_ff_um2
    set tt [dict get $results tt]
    set fingers [expr {int([dict get $tt fingers])}]

    set lines [list "<!-- Generated by benches/cap_report.tcl from $netlist; edit the generator, not this file. -->"]
    lappend lines "# Coupling capacitor pair" ""
    lappend lines "The cap_pair tiler builds the two matched MOS coupling capacitors of a clock input, one for the clk_p side and one for the clk_n side." \
        "Each capacitor is a row of sky130_fd_pr__pfet_01v8_lvt fingers (W 6 um, L 2 um) in its own n-well, with shorted dummy fingers at the row ends." \
        "Source, drain and n-well form the well plate, and the gate forms the other plate." \
        "The well plate faces the clock driver and the gate plate is biased through a large resistor, so only a few hundred mV appear across the capacitor." ""
    lappend lines "| Port | Plate |" "|---|---|" \
        "| ga | gate plate of capacitor a |" \
        "| gb | gate plate of capacitor b |" \
        "| wa | well plate of capacitor a |" \
        "| wb | well plate of capacitor b |" ""

    lappend lines "## Capacitance against bias" ""
    lappend lines "The figures below come from the testbench $deck, run by benches/cap_report.tcl on $netlist ($fingers fingers a capacitor) at tt, ss and ff, $temp C and vdd $vdd V." \
        "The voltage across is the gate plate less the well plate, so it is negative with the gate below the well." \
        "The well plate is held at vdd - 0.3 V, the input common mode, and capacitor b sits at its bias." \
        "Capacitance is read at 10 MHz from the current that returns through the well plate, so it holds the wiring between the plates and leaves out the gate plate's capacitance to the substrate." ""
    set head "| Across (V) |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner (fF) | $corner a finger (fF) |"
        append rule "---|---|"
    }
    lappend lines $head $rule
    foreach {step across} $steps {
        set row [format "| %s |" [expr {$across == 0 ? "0.0" : [format %+.1f $across]}]]
        foreach corner $corners {
            set figures [dict get $results $corner]
            append row [format " %.1f | %.2f |" [dict get $figures cap_${step}_ff] [dict get $figures finger_${step}_ff]]
        }
        lappend lines $row
    }
    lappend lines ""

    lappend lines "## Spread" ""
    lappend lines "Each spread is the greatest less the least capacitance over the range in the first column." \
        "It is given in percent of the capacitance at 0 V, at the same corner for a sweep and at tt for the rows that span the corners." ""
    lappend lines "| Over | Least (fF) | Greatest (fF) | Spread (%) |" "|---|---|---|---|"
    foreach corner $corners {
        set figures [dict get $results $corner]
        lappend lines [format "| -0.4 to +0.4 V at %s | %.1f | %.1f | %.1f |" $corner \
            [dict get $figures cap_least_ff] [dict get $figures cap_greatest_ff] [dict get $figures spread_pct]]
    }
    set zero [lmap corner $corners { dict get $results $corner cap_zero_ff }]
    lassign [spread $zero [dict get $tt cap_zero_ff]] least greatest percent
    lappend lines [format "| tt, ss and ff at 0 V | %.1f | %.1f | %.1f |" $least $greatest $percent]
    set every {}
    foreach corner $corners {
        foreach {step across} $steps {
            lappend every [dict get $results $corner cap_${step}_ff]
        }
    }
    lassign [spread $every [dict get $tt cap_zero_ff]] least greatest percent
    lappend lines [format "| tt, ss and ff, -0.4 to +0.4 V | %.1f | %.1f | %.1f |" $least $greatest $percent] ""

    lappend lines "## Well capacitance" ""
    lappend lines "The well plate of capacitor a is driven together with its own gate plate, so the MOS capacitor carries no current." \
        "The reading is the well plate's capacitance to everything else, almost all of it the n-well to the substrate." \
        "It loads the clock driver." \
        "The extracted netlist carries it as a fixed capacitor, so it does not change with the process corner." ""
    lappend lines "| Corner | Well plate (fF) |" "|---|---|"
    foreach corner $corners {
        lappend lines [format "| %s | %.1f |" $corner [dict get $results $corner well_ff]]
    }
    lappend lines ""

    lappend lines "## Hand estimate" ""
    set area [expr {$finger_width * $finger_length}]
    set estimate [expr {$area * $study_ff_um2}]
    set finger [dict get $tt finger_zero_ff]
    set plates [expr {[wiring $netlist ga wa] / $fingers}]
    set device [expr {$finger - $plates}]
    lappend lines [format "At 0 V the device is in depletion, not at oxide capacitance. With the %.1f fF/um2 found for that bias, a finger of %g um x %g um = %g um2 holds %.1f fF." \
            $study_ff_um2 $finger_width $finger_length $area $estimate] \
        [format "At tt the extracted netlist reads %.2f fF a finger (%+.1f %%)." $finger [expr {($finger / $estimate - 1) * 100}]] \
        [format "Of that, %.2f fF is wiring between the plates, which the extracted netlist carries as its own capacitors, so the device itself gives %.2f fF (%+.1f %%)." \
            $plates $device [expr {($device / $estimate - 1) * 100}]] \
        "The schematic is not run here. tests/cap_cv.test runs it at tt and requires its reading a finger at 0 V to lie within 20 % of the estimate." ""

    lappend lines "## Regenerating this page" ""
    lappend lines "You can rebuild the extracted netlist and this page as follows, from the top of the repository." "" "```" \
        "make" "signoff extract signoff/primitives.toml cap_pair_20" "tclsh benches/cap_report.tcl 2" "```" "" \
        "The argument is the number of ngspice runs at once, each on one thread. Each corner runs in its own folder under build/cap_cv/, which holds its deck and log."
    return "[join $lines \n]\n"
}

# Check, run and write the report
proc cap_report::main {arguments} {
    variable root
    variable netlist
    variable report
    variable deck
    cd $root

    lassign $arguments jobs path
    if {$jobs eq ""} {
        set jobs 2
    }
    if {$path eq ""} {
        set path $netlist
    }
    if {[llength $arguments] > 2 || ![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: tclsh benches/cap_report.tcl ?runs at once, default 2? ?netlist?"
    }
    if {![file isfile $path]} {
        error "cap_report: no extracted netlist $path. Make it with `make` and then `signoff extract signoff/primitives.toml cap_pair_20`."
    }
    if {![file isfile $deck]} {
        error "cap_report: no testbench $deck"
    }
    if {[auto_execok ngspice] eq ""} {
        error "cap_report: ngspice is not on the PATH"
    }

    set results [run $path $jobs]
    check_well $results $path
    fileutil::writeFile $report [markdown $path $results]
    puts "cap_report: wrote $report"
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cap_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
