# Magic batch session for arutile scripts

units microns
snap internal
drc off
addpath cells

foreach library {grid spice pair latch_pair mirror resistor_pair ptap_ring dnwell_ring chain cap_pair access} {
    source [file join tilers $library.tcl]
}

# Run the script and report how it ended
if {[catch {source $::env(ARUTILE_SCRIPT)} message]} {
    puts "arutile: error: $message"
    foreach line [lrange [split $::errorInfo \n] 0 12] {
        puts "arutile:   $line"
    }
} else {
    puts "arutile: done"
}
quit -noprompt
