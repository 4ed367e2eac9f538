# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv { file join $here $name }]
}

set passed 0
set failed 0
set broken {}
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $file 2>@1]]
    set summary 0
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            if {$skip > 0} {
                lappend broken "$name skipped $skip"
            }
            set summary 1
        }
    }
    if {[catch {close $channel} message]} {
        lappend broken "$name exited with an error"
    }
    if {!$summary} {
        lappend broken "$name printed no summary"
    }
}

foreach line $broken {
    puts "tests: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
