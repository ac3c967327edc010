# ngspice session count

source [file join [file dirname [file normalize [info script]]] common.tcl]

set output [scratch_folder sessions]
set netlist [file join $root build extracted cvg_inv_f_1.spice]

test sessions-1.1 {one cell at one corner runs one ngspice session} -body {
    if {![file exists $netlist]} {
        error "$netlist is missing; run make first"
    }
    set real [auto_execok ngspice]
    if {$real eq ""} {
        error "ngspice is not on PATH"
    }

    # Count every start of ngspice through a wrapper first on PATH
    set counter [file join $output count.txt]
    set wrapper [file join $output bin ngspice]
    file mkdir [file dirname $wrapper]
    write_text $wrapper "#!/bin/sh\necho started >>'$counter'\nexec '[lindex $real 0]' \"\$@\"\n"
    file attributes $wrapper -permissions 0755
    set saved $env(PATH)
    set env(PATH) [file dirname $wrapper]:$saved

    set result [file join $output cvg_inv_f_1.tcl]
    puts "sessions.test: characterising cvg_inv_f_1 at tt_025C_1v80"
    lassign [run_script char/characterise.tcl cvg_inv_f_1 tt_025C_1v80 $netlist \
        [file join $output runs] $result] code message
    set env(PATH) $saved
    if {$code != 0} {
        error "characterise.tcl failed: $message"
    }
    set lines 0
    if {[file exists $counter]} {
        set lines [llength [split [string trim [read_text $counter]] \n]]
    }
    list $lines [file exists $result]
} -result {1 1}

file delete -force $output
cleanupTests
