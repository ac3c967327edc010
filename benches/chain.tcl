# FO4 chains of a cell

namespace eval chain {}

# Place an instance from a pin map, in the subcircuit's port order
proc chain::place {name ports pins subckt} {
    set nodes {}
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $pins $key]} {
            error "no node for port $port of $subckt"
        }
        lappend nodes [dict get $pins $key]
    }
    return "$name [join $nodes] $subckt"
}

# Pin map of an awake cell on a supply net, with data pins from a dict of levels
#
# A level of 1 or 0 becomes the supply or ground; any other level is a net name.
proc chain::pins {cell levels output supply} {
    set pins [dict create VGND 0 VNB 0 VPB $supply VPWR $supply [cvg_cell $cell output] $output]
    dict set pins [cvg_cell $cell sleep] [expr {[cvg_cell $cell kind] eq "footer" ? $supply : 0}]
    dict for {pin level} $levels {
        dict set pins $pin [expr {$level eq "1" ? $supply : $level eq "0" ? 0 : $level}]
    }
    return $pins
}

# Instance lines of the FO4 chains, one for each data input
#
# Each chain has three stages driven from the net source. Each stage output drives
# the next stage and three more cells on their first input, the last stage four.
# Stage outputs are named PREFIX, the input in lower case and the stage number.
proc chain::stages {cell prefix subckt ports supply source} {
    set inputs [cvg_cell $cell inputs]
    set first [lindex $inputs 0]
    set lines {}
    foreach input $inputs {
        set tag [string tolower $input]
        set driver $source
        foreach stage {1 2 3} {
            set net $prefix$tag$stage
            set levels [dict merge [dict get [cvg_cell $cell sides] $input] [list $input $driver]]
            lappend lines [place x$net $ports [pins $cell $levels $net $supply] $subckt]
            set loads [expr {$stage < 3 ? 3 : 4}]
            for {set load 1} {$load <= $loads} {incr load} {
                set levels [dict merge [dict get [cvg_cell $cell sides] $first] [list $first $net]]
                lappend lines [place x${net}_$load $ports [pins $cell $levels ${net}_$load $supply] \
                    $subckt]
            }
            set driver $net
        }
    }
    return $lines
}
