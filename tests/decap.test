# Decap unit capacitance

source [file join [file dirname [info script]] helpers.tcl]

# Capacitance in fF of a two-port cell (vdd vss) at 1 MHz with vdd at 1.2 V
proc capacitance {netlist cell {header ""}} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set folder [scratch]
    set deck [file join $folder run.sp]
    fileutil::writeFile $deck [join [list "* decap capacitance" $header ".include [file normalize $netlist]" \
        "vdd vdd 0 dc 1.2 ac 1" "xdut vdd 0 $cell" \
        ".control" "ac lin 1 1meg 1meg" "let farad = imag(-i(vdd)) / (2 * pi * 1e6)" \
        "echo \"capacitance = \$&farad\"" ".endc" ".end"] \n]
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$status || [regexp -nocase {(?n)^\s*error\s*:|unknown subckt|could not find} $output]} {
        error "ngspice failed on $netlist: $output"
    }
    if {![regexp {(?n)^capacitance = (\S+)$} $output -> farad] || ![string is double -strict $farad]} {
        error "no capacitance printed for $netlist"
    }
    return [expr {$farad * 1e15}]
}

set models [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/sky130.lib.spice]

# Hand value: an ideal 16.65 fF capacitor reads 16.65 fF
test decap-method {the measurement reads an ideal capacitor exactly} -body {
    set folder [scratch]
    set path [file join $folder ideal.spice]
    fileutil::writeFile $path ".subckt ideal vdd vss\nc1 vdd vss 16.65f\n.ends\n"
    set value [capacitance $path ideal]
    file delete -force $folder
    puts [format "  ideal: %.3f fF" $value]
    expr {abs($value - 16.65) < 0.01}
} -result 1

# Hand value: toxe 4.148 nm gives Cox = 3.9 x 8.854e-12 / 4.148e-9 = 8.33 fF/um2,
# so W 2 um x L 1 um is 16.65 fF; the inverted channel reads within 25 % of it
test decap-tt {the decap unit holds about W L Cox at tt} -body {
    set value [capacitance cells/decap_nfet_w2_l1.spice decap_nfet_w2_l1 ".lib $models tt\n.temp 27"]
    puts [format "  decap_nfet_w2_l1 at tt, 27 C, 1.2 V: %.2f fF against 16.65 fF by hand" $value]
    expr {abs($value / 16.65 - 1) < 0.25}
} -result 1

test decap-missing {a missing netlist is an error} -body {
    capacitance cells/no_such_decap.spice no_such_decap
} -returnCodes error -match glob -result {no netlist*}

test decap-garbled {a garbled netlist is an error} -body {
    set folder [scratch]
    set path [file join $folder garbled.spice]
    fileutil::writeFile $path ".subckt garbled vdd vss\nc1 vdd vss sixteen\n.ends\n"
    set status [catch {capacitance $path garbled} message]
    file delete -force $folder
    list $status [string match "ngspice failed*" $message]
} -result {1 1}

cleanupTests
