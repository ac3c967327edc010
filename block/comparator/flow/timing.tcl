# Routed comparator timing at one corner
#
#   sta -no_splash -exit block/comparator/flow/timing.tcl
#
# CORNER, NETLIST and SPEF come from the environment, and SDC too where it is not the
# block's own constraint.sdc.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach name {CORNER NETLIST SPEF} {
    if {![info exists ::env($name)]} {
        puts "FAIL timing: $name is not set"
        exit 1
    }
}
set corner $::env(CORNER)
source [file join $root char corners.tcl]
if {[catch {corners::kit_liberty $corner} kit]} {
    puts "FAIL timing: $kit"
    exit 1
}

# Read the corner's Liberty, the routed netlist and its parasitics
read_liberty $kit
read_liberty [file join $root lib cvg_$corner.lib]
read_verilog $::env(NETLIST)
link_design comparator_gated
read_spef $::env(SPEF)
if {[info exists ::env(SDC)]} {
    read_sdc $::env(SDC)
} else {
    read_sdc [file join $root block comparator flow constraint.sdc]
}

# Worst path, in ns as the Liberty gives time
report_checks -path_delay max -fields {slew cap} -digits 3
set worst [lindex [find_timing_paths -path_delay max] 0]
if {$worst eq ""} {
    puts "FAIL timing: $corner has no timed path"
    exit 1
}
puts [format "timing: %s worst %s to %s arrival %.3f ns slack %.3f ns" $corner \
    [get_full_name [get_property $worst startpoint]] [get_full_name [get_property $worst endpoint]] \
    [get_property [lindex [get_property $worst points] end] arrival] [get_property $worst slack]]
set failed [expr {[get_property $worst slack] < 0}]
if {$failed} {
    puts "FAIL timing: $corner misses the period"
}

# Each gated cell's wake-up path, from its sleep pin turning it on to an output
set gated [get_cells -filter "ref_name =~ cvg_*"]
if {![llength $gated]} {
    puts "FAIL timing: $corner finds no gated cell"
    set failed 1
}
foreach cell $gated {
    set name [get_full_name $cell]
    if {[string match *_f_* [get_property $cell ref_name]]} {
        set edge -rise_through
        set sleep [get_pins $name/S]
    } else {
        set edge -fall_through
        set sleep [get_pins $name/S_B]
    }
    set paths [find_timing_paths -path_delay max $edge $sleep -through [get_pins $name/Y] \
        -to [all_outputs]]
    if {![llength $paths]} {
        puts "FAIL timing: $corner no wake-up path through $name"
        set failed 1
        continue
    }
    set path [lindex $paths 0]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    puts [format "timing: %s wake-up %s %s to %s arrival %.3f ns slack %.3f ns" $corner $name \
        [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]] \
        $arrival [get_property $path slack]]
}
exit $failed
