# Balance and mirror testbenches

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl

# Run a bench on stand-in cells with ngspice: a list of exit status and output
proc run_standins {bench standins {params {}}} {
    set folder [scratch]
    set deck [file join $folder run.sp]
    set lines [split [read_text $bench] \n]
    set text "* [file tail $bench] on stand-in cells\n.param vdd = 1.2\n$standins\n$params\n[join [lrange $lines 1 end] \n]"
    fileutil::writeFile $deck $text
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {[regexp -nocase {(?n)^\s*error\s*:|could not find|unknown subckt} $output]} {
        set status 1
    }
    return [list $status $output]
}

# Capacitances of each pair from the bench's own lines
proc capacitances {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): c_a (\S+) fF, c_b (\S+) fF$} [string trim $line] -> cell a b]} {
            dict set found $cell [list $a $b]
        }
    }
    return $found
}

set balance_standins [read_text tests/cases/balance_standins.spice]
set mirror_standins [read_text tests/cases/mirror_standins.spice]

test bench-balance-1 {each pair prints its capacitances and one mismatch} -body {
    lassign [run_standins benches/balance.sp $balance_standins] status output
    set caps [capacitances $output]
    puts "  balance on stand-ins: $caps"
    list $status [dict size $caps] [llength [printed $output mismatch_pct]]
} -result {0 47 47}

# Hand value: 2.0 and 2.0405 fF differ by 0.0405 fF over a mean of 2.02025 fF, 2.0047 %
test bench-balance-2 {a pair just past the 2 % limit reads 2.0047 %} -body {
    lassign [run_standins benches/balance.sp $balance_standins] status output
    set value [lindex [printed $output mismatch_pct] 0]
    list [near $value 2.0047 0.0005] [expr {$value > 2.0}]
} -result {1 1}

test bench-balance-3 {the larger capacitance on either side gives the same mismatch} -body {
    lassign [run_standins benches/balance.sp $balance_standins] status output
    lassign [printed $output mismatch_pct] abba abab pfet
    lassign [dict get [capacitances $output] pair_nfet_abab] abab_a abab_b
    lassign [dict get [capacitances $output] pair_pfet_2d] pfet_a pfet_b
    list [expr {$abab_a < $abab_b}] [expr {$pfet_a > $pfet_b}] [near $abab 0.99502 0.0005] [near $pfet 0.99502 0.0005]
} -result {1 1 1 1}

test bench-balance-4 {a resistor counts with its far end open} -body {
    lassign [run_standins benches/balance.sp $balance_standins] status output
    lassign [dict get [capacitances $output] resistor_pair_2] a b
    list [near $a 4.0 0.01] [near $b 4.1 0.01]
} -result {1 1}

# Hand values: the gate plate of the 20-finger stand-in sees its 500 fF to the
# well plate, which sits at its bias; the well plate sees the same 500 fF to
# its gate plate, also at its bias, and its own 40 fF to ground, 540 fF
test bench-balance-cap {a capacitor pair's gate and well plates read their own plate's capacitance} -body {
    lassign [run_standins benches/balance.sp $balance_standins] status output
    set caps [capacitances $output]
    lmap {entry value} [list cap_pair_20_gate 500 cap_pair_20_well 540] {
        lassign [dict get $caps $entry] a b
        list [near $a $value 0.01] [near $b $value 0.01]
    }
} -result {{1 1} {1 1}}

test bench-balance-missing {a pair missing from the cells stops the run} -body {
    set cut [regsub {\.subckt resistor_pair_8 .*?\.ends\n} $balance_standins {}]
    lindex [run_standins benches/balance.sp $cut] 0
} -result 1

test bench-balance-garbled {a garbled value in the cells stops the run} -body {
    set garbled [string map [list "cda da 0 {ca_abba}" "cda da 0 two femto"] $balance_standins]
    lindex [run_standins benches/balance.sp $garbled] 0
} -result 1

test bench-mirror-1 {exact stand-ins read no ratio error} -body {
    lassign [run_standins benches/mirror.sp $mirror_standins] status output
    list $status [lmap value [printed $output ratio_error_pct] { near $value 0 1e-6 }]
} -result {0 1}

test bench-mirror-2 {the printed error is the mirror furthest off, a low one} -body {
    lassign [run_standins benches/mirror.sp $mirror_standins ".param error_1to4 = 3 error_2to3 = -5"] status output
    list [lmap value [printed $output error_1to4_pct] { format %.3f $value }] [lmap value [printed $output ratio_error_pct] { format %.3f $value }]
} -result {3.000 -5.000}

test bench-mirror-3 {the printed error is the mirror furthest off, a high one} -body {
    lassign [run_standins benches/mirror.sp $mirror_standins ".param error_1to1 = -3 error_2to3 = 5"] status output
    lmap value [printed $output ratio_error_pct] { format %.3f $value }
} -result {5.000}

test bench-mirror-4 {the first mirror is printed when it is furthest off} -body {
    lassign [run_standins benches/mirror.sp $mirror_standins ".param error_1to1 = 6 error_1to4 = -2"] status output
    lmap value [printed $output ratio_error_pct] { format %.3f $value }
} -result {6.000}

test bench-mirror-garbled {a garbled value in the cells stops the run} -body {
    set garbled [string map [list ".subckt mirror_1to4 in out vss\nrin in vss 10k" ".subckt mirror_1to4 in out vss\nrin in vss ten kilo"] $mirror_standins]
    if {$garbled eq $mirror_standins} {
        error "the stand-in text to garble was not found"
    }
    lindex [run_standins benches/mirror.sp $garbled] 0
} -result 1

test bench-mirror-missing {a mirror missing from the cells stops the run} -body {
    set cut [regsub {\.subckt mirror_2to3 .*?\.ends\n} $mirror_standins {}]
    lindex [run_standins benches/mirror.sp $cut] 0
} -result 1

cleanupTests
