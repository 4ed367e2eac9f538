# Magic batch launcher

# Runs one script in Magic with the kit's set-up and fails on any sign that the
# drawing went wrong, because Magic reports an unknown layer only as a message.
package require Tcl 8.6

proc usage {} {
    puts stderr "usage: tclsh tilers/magic.tcl SCRIPT \[NAME=VALUE ...\]"
    exit 2
}

if {[llength $argv] < 1} {
    usage
}
set script [lindex $argv 0]
if {![file isfile $script]} {
    puts stderr "arutile: no script $script"
    exit 2
}
foreach setting [lrange $argv 1 end] {
    if {![regexp {^([A-Z_]+)=(.*)$} $setting -> name value]} {
        usage
    }
    set ::env($name) $value
}

# Find the kit's set-up
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "arutile: PDK_ROOT is not set"
    exit 2
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $rcfile]} {
    puts stderr "arutile: no Magic set-up at $rcfile"
    exit 2
}
if {[auto_execok magic] eq ""} {
    puts stderr "arutile: magic is not on PATH"
    exit 2
}

# Run Magic and read all it says
set ::env(ARUTILE_SCRIPT) $script
set command [list magic -dnull -noconsole -rcfile $rcfile tilers/session.tcl]
if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
    set output "$output\narutile: magic exited with an error"
}

set bad {}
set done 0
foreach line [split $output \n] {
    if {[string match "arutile: done" $line]} {
        set done 1
    } elseif {[string match "arutile:*" $line]} {
        puts $line
        if {[string match "arutile: error*" $line] || [string match "arutile: magic exited*" $line]} {
            lappend bad $line
        }
    } elseif {[regexp {Unrecognized layer|[Ee]rror|not found|Couldn't|couldn't} $line]} {
        puts "magic: $line"
        lappend bad $line
    }
}
if {!$done || [llength $bad]} {
    puts "arutile: $script FAILED"
    exit 1
}
puts "arutile: $script done"
