# Gate-driver chain testbench

source [file join [file dirname [info script]] helpers.tcl]

set work [scratch]
set standins [read_text tests/cases/chain_standins.spice]
set ln4 [expr {log(4)}]

# Run the chain bench in a fresh folder under a header of models, parameters
# and cells: a list of exit status, output and the path of its chain.data
proc run_chain {header} {
    set folder [file join $::work run]
    file delete -force $folder
    file mkdir $folder
    set lines [split [read_text benches/chain.sp] \n]
    fileutil::writeFile [file join $folder run.sp] "* chain.sp under a test header\n$header\n[join [lrange $lines 1 end] \n]"

    # Run in the folder, since the bench writes chain.data where it starts.
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $::root

    if {[regexp -nocase {(?n)^\s*error\s*:|could not find|unknown subckt} $output]} {
        set status 1
    }
    return [list $status $output [file join $folder chain.data]]
}

proc run_standins {cells {params {}}} {
    return [run_chain ".param vdd = 1.2 cload = 150f\n$cells\n$params"]
}

# Time of the nth crossing of a level in one direction, counted from the
# start and interpolated between the two samples either side
proc crossing {times values level direction count} {
    set seen 0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed && [incr seen] == $count} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $direction crossing number $count of $level"
}

# Rise and fall times in ps of both outputs in a chain.data, between the low
# and high fractions of vdd, on the second edge of each kind as the bench
# measures them
proc edge_times {path vdd {low 0.2} {high 0.8}} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set lines [split [string trim [read_text $path]] \n]

    # Check the columns
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected {time v(in) v(out) v(out_wired)}
    if {$names ne $expected} {
        error "$path has columns '$names', not '$expected'"
    }

    # Read the samples
    set times {}
    set out {}
    set wired {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $number holds [llength $fields] fields, not 4"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields time in out_value wired_value
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $number: time $time does not follow [lindex $times end]"
        }
        lappend times $time
        lappend out $out_value
        lappend wired $wired_value
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }

    # Measure the second edge of each kind
    set low_level [expr {$low * $vdd}]
    set high_level [expr {$high * $vdd}]
    set found {}
    foreach {suffix values} [list {} $out _wired $wired] {
        set rise [expr {[crossing $times $values $high_level rise 2] - [crossing $times $values $low_level rise 2]}]
        set fall [expr {[crossing $times $values $low_level fall 2] - [crossing $times $values $high_level fall 2]}]
        dict set found rise${suffix}_ps [expr {$rise * 1e12}]
        dict set found fall${suffix}_ps [expr {$fall * 1e12}]
    }
    return $found
}

set figures {rise_ps fall_ps rise_wired_ps fall_wired_ps}

# Hand values: R C ln 4 with R = 500 Ohm; 75 ps x 1.386294 = 103.972 ps into
# 150 fF, 90 ps x 1.386294 = 124.766 ps into 180 fF
test chain-1 {the bench prints each time once and each is R C ln 4} -body {
    lassign [run_standins $standins] status output
    set counts [lmap name $figures { llength [printed $output $name] }]
    set readings [lmap name $figures { lindex [printed $output $name] 0 }]
    puts "  stand-in at 500 Ohm: $readings"
    lassign $readings rise fall rise_wired fall_wired
    list $status $counts \
        [near $rise [expr {500 * 150e-15 * $ln4 * 1e12}] 0.5] \
        [near $fall [expr {500 * 150e-15 * $ln4 * 1e12}] 0.5] \
        [near $rise_wired [expr {500 * 180e-15 * $ln4 * 1e12}] 0.5] \
        [near $fall_wired [expr {500 * 180e-15 * $ln4 * 1e12}] 0.5]
} -result {0 {1 1 1 1} 1 1 1 1}

# Hand value: R = 724 Ohm into 150 fF; 108.6 ps x 1.386294 = 150.552 ps
test chain-2 {edges just past the 150 ps limit read 150.552 ps} -body {
    lassign [run_standins $standins ".param r_up = 724 r_down = 724"] status output
    set rise [lindex [printed $output rise_ps] 0]
    set fall [lindex [printed $output fall_ps] 0]
    puts "  stand-in at 724 Ohm: rise $rise ps, fall $fall ps"
    list $status [near $rise 150.552 0.5] [near $fall 150.552 0.5] [expr {$rise > 150.0}] [expr {$fall > 150.0}]
} -result {0 1 1 1 1}

# Hand values: 900 Ohm gives 187.150 ps into 150 fF and 224.580 ps into
# 180 fF; 300 Ohm gives 62.383 ps and 74.860 ps
test chain-3 {a slow rise and a fast fall are read on their own edges} -body {
    lassign [run_standins $standins ".param r_up = 900 r_down = 300"] status output
    set readings [lmap name $figures { lindex [printed $output $name] 0 }]
    puts "  stand-in at 900 Ohm up, 300 Ohm down: $readings"
    lassign $readings rise fall rise_wired fall_wired
    list $status [near $rise 187.150 0.5] [near $fall 62.383 0.5] [near $rise_wired 224.580 0.5] [near $fall_wired 74.860 0.5]
} -result {0 1 1 1 1}

# Hand values: as chain-3 with the edges exchanged
test chain-4 {a fast rise and a slow fall are read on their own edges} -body {
    lassign [run_standins $standins ".param r_up = 300 r_down = 900"] status output
    set readings [lmap name $figures { lindex [printed $output $name] 0 }]
    puts "  stand-in at 300 Ohm up, 900 Ohm down: $readings"
    lassign $readings rise fall rise_wired fall_wired
    list $status [near $rise 62.383 0.5] [near $fall 187.150 0.5] [near $rise_wired 74.860 0.5] [near $fall_wired 224.580 0.5]
} -result {0 1 1 1 1}

test chain-missing {a missing chain_4 stops the run} -body {
    set cut [regsub {\.subckt chain_4 .*?\.ends\n} $standins {}]
    if {$cut eq $standins} {
        error "the stand-in chain to cut was not found"
    }
    lindex [run_standins $cut] 0
} -result 1

test chain-garbled {a garbled value in the stand-in stops the run} -body {
    set garbled [string map [list "ron={r_up}" "ron=five hundred"] $standins]
    if {$garbled eq $standins} {
        error "the stand-in text to garble was not found"
    }
    lindex [run_standins $garbled] 0
} -result 1

# Hand values: as chain-3 for the 20-80 % window; a 10-90 % window is
# R C ln 9, 296.625 ps and 98.875 ps into 150 fF, over 1 ps from each
test chain-data {chain.data gives the printed times again, and a 10-90 % window does not} -body {
    lassign [run_standins $standins ".param r_up = 900 r_down = 300"] status output data
    set same [edge_times $data 1.2]
    set wide [edge_times $data 1.2 0.1 0.9]
    set agree {}
    set apart {}
    foreach name $figures {
        set value [lindex [printed $output $name] 0]
        puts [format "  %s: printed %.3f, read %.3f, 10-90 %% %.3f" $name $value [dict get $same $name] [dict get $wide $name]]
        lappend agree [near [dict get $same $name] $value 1.0]
        lappend apart [expr {![near [dict get $wide $name] $value 1.0]}]
    }
    list $status $agree $apart
} -result {0 {1 1 1 1} {1 1 1 1}}

test chain-data-missing {a missing chain.data is an error} -body {
    edge_times [file join $work absent chain.data] 1.2
} -returnCodes error -match glob -result {no waveform file *}

test chain-data-garbled {a garbled chain.data is an error} -body {
    set path [file join $work garbled.data]
    fileutil::writeFile $path " time v(in) v(out) v(out_wired)\n 0.0 0.0 0.0 0.0\n 1.0e-12 2.4e-04 zero 0.0\n"
    edge_times $path 1.2
} -returnCodes error -match glob -result {*line 3: 'zero' is not a number}

# No hand value: the two readings of one run must agree within 1 ps, and rise
# and fall must differ by over 2 ps so that a swapped edge would show
test chain-tt {the chain at tt reads the same from the bench and from chain.data} -body {
    set netlist [file join $::root build/spice/chain_4.spice]
    if {![file isfile $netlist]} {
        error "no chain netlist $netlist"
    }
    set models [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice]
    lassign [run_chain ".lib $models tt\n.temp 27\n.param vdd = 1.2 cload = 150f\n.include $netlist"] status output data
    set read [edge_times $data 1.2]
    set agree {}
    foreach name $figures {
        set value [lindex [printed $output $name] 0]
        puts [format "  tt %s: printed %s, read %.3f" $name $value [dict get $read $name]]
        lappend agree [near [dict get $read $name] $value 1.0]
    }
    set rise [lindex [printed $output rise_ps] 0]
    set fall [lindex [printed $output fall_ps] 0]
    list $status $agree [expr {abs($rise - $fall) > 2.0}]
} -result {0 {1 1 1 1} 1}

file delete -force $work
cleanupTests
