# Comparator netlist against its RTL in Icarus Verilog
#
#   tclsh block/comparator/tb/simulate.tcl NETLIST FOLDER

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set tb [file join $root block comparator tb]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh block/comparator/tb/simulate.tcl NETLIST FOLDER"
    exit 2
}
lassign $argv netlist folder
file mkdir $folder
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Write the floating-output probes for this netlist
set failed [catch {exec tclsh [file join $root scripts gated_nets.tcl] probes $netlist \
    [file join $folder gated_probes.vh]} message]
puts [regsub {\n?child process exited abnormally$} $message ""]
if {$failed} {
    puts "FAIL simulation of $netlist: no probes"
    exit 1
}

# Compile with the kit's functional models and the cvg models. The kit's sequential
# models name UNIT_DELAY, which is left empty for zero delay.
set sources [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
    {*}[lsort [glob [file join $root verilog cvg_*.v]]] \
    [file join $root block comparator rtl comparator.v] $netlist [file join $tb comparator_tb.v]]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I $folder \
        -o [file join $folder comparator_tb.vvp] {*}$sources 2>@1} message]} {
    set errors [lsearch -all -inline -not [split $message \n] {*warning:*}]
    puts "FAIL iverilog: [join [lrange $errors 0 19] \n]"
    exit 1
}

# Run every input pair
set status [catch {exec vvp -n [file join $folder comparator_tb.vvp] 2>@1} message]
set message [regsub {\n?child process exited abnormally$} $message ""]
set channel [open [file join $folder simulation.log] w]
puts $channel $message
close $channel
puts $message
if {$status || ![regexp {comparator: 65536 vectors, 0 mismatches} $message]} {
    puts "FAIL simulation of $netlist"
    exit 1
}
