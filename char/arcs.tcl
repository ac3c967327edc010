# Timing arcs of a cell

namespace eval arcs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $arcs::root char verilog.tcl]

# Evaluate a Liberty expression for one input state
#
# The expression is turned into Verilog by the model writer's parser, which puts an
# XOR under an AND in parentheses, and Verilog's & ^ | order is also Tcl's.
proc arcs::evaluate {expression state} {
    set text [verilog::expression $expression [dict keys $state]]
    set text [string map {~ !} $text]
    foreach pin [lsort -decreasing -command arcs::by_length [dict keys $state]] {
        set text [regsub -all "\\m$pin\\M" $text [dict get $state $pin]]
    }
    return [expr $text]
}

proc arcs::by_length {first second} {
    return [expr {[string length $first] - [string length $second]}]
}

# Every state of some pins, as dicts
proc arcs::states {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set grown {}
        foreach state $result {
            lappend grown [dict replace $state $pin 0] [dict replace $state $pin 1]
        }
        set result $grown
    }
    return $result
}

# Output level of a cell in one state: 0, 1 or Z
proc arcs::output_level {cell state} {
    if {[evaluate [cvg_cell $cell three_state] $state]} {
        return Z
    }
    return [evaluate [cvg_cell $cell function] $state]
}

# A product term of a state, in Liberty form
proc arcs::minterm {state} {
    set literals {}
    dict for {pin value} $state {
        lappend literals [expr {$value ? $pin : "!$pin"}]
    }
    return [join $literals &]
}

# Level of the sleep pin while the cell sleeps
proc arcs::asleep_level {cell} {
    return [expr {[cvg_cell $cell kind] eq "footer" ? 0 : 1}]
}

# Data pins to step from a floating state to each driven state, asleep
#
# Each item lists the inputs that differ between the floating state side and one
# driven state, in the order of the cell's inputs; the items run from the fewest pins
# to the most, and in the order of the states among equals.
proc arcs::driven {cell side} {
    set inputs [cvg_cell $cell inputs]
    set asleep [dict create [cvg_cell $cell sleep] [asleep_level $cell]]
    set found {}
    foreach state [states $inputs] {
        if {[output_level $cell [dict merge $state $asleep]] eq "Z"} {
            continue
        }
        set pins {}
        foreach input $inputs {
            if {[dict get $state $input] != [dict get $side $input]} {
                lappend pins $input
            }
        }
        lappend found $pins
    }
    if {[llength $found] == 0} {
        error "$cell has no driven state asleep"
    }
    return [lsort -command arcs::by_count $found]
}

proc arcs::by_count {first second} {
    return [expr {[llength $first] - [llength $second]}]
}

# Data pins to step from a floating state to each nearest driven state, asleep
proc arcs::nearest_driven {cell side} {
    set found [driven $cell $side]
    set least [llength [lindex $found 0]]
    set result {}
    foreach pins $found {
        if {[llength $pins] == $least} {
            lappend result $pins
        }
    }
    return $result
}

# Pins that step together, in words: "A", "A and B", "A1, A2 and B1"
proc arcs::pins_text {pins} {
    if {[llength $pins] < 2} {
        return [join $pins]
    }
    return "[join [lrange $pins 0 end-1] {, }] and [lindex $pins end]"
}

# Find the cell's arcs
#
# Each arc is a dict: type (combinational, three_state_enable, three_state_disable),
# pin, sense, when, and transitions, a list of {edge output sides}. edge is the input
# edge, output the table it fills (rise or fall; for a disable arc rise is 0 to Z),
# and sides the states of the other pins that show it. The combinational arcs are
# taken with the cell awake.
proc arcs::find {cell} {
    set sleep [cvg_cell $cell sleep]
    set data [cvg_cell $cell inputs]
    set pins [concat $data $sleep]
    set asleep [asleep_level $cell]

    set found [dict create]
    foreach pin $pins {
        set others [lsearch -all -inline -exact -not $pins $pin]
        foreach side [states $others] {
            set low [output_level $cell [dict replace $side $pin 0]]
            set high [output_level $cell [dict replace $side $pin 1]]
            if {$low eq $high} {
                continue
            }
            foreach edge {rise fall} {
                if {$edge eq "rise"} {
                    set from $low
                    set to $high
                } else {
                    set from $high
                    set to $low
                }
                if {$from ne "Z" && $to ne "Z"} {
                    if {[dict get $side $sleep] == $asleep} {
                        continue
                    }
                    set type combinational
                    set output [expr {$to ? "rise" : "fall"}]
                    set sense [expr {$output eq $edge ? "positive_unate" : "negative_unate"}]
                } elseif {$from eq "Z"} {
                    set type three_state_enable
                    set output [expr {$to ? "rise" : "fall"}]
                    set sense [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]
                } else {
                    set type three_state_disable
                    set output [expr {$from ? "fall" : "rise"}]
                    set sense [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]
                }
                set key [list $type $pin $sense]
                dict lappend found $key [list $edge $output $side]
            }
        }
    }

    # Group the transitions of each arc and write its condition
    set result {}
    dict for {key entries} $found {
        lassign $key type pin sense
        set transitions [dict create]
        set sides {}
        foreach entry $entries {
            lassign $entry edge output side
            dict lappend transitions [list $edge $output] $side
            if {$side ni $sides} {
                lappend sides $side
            }
        }
        set when [condition $cell $type $pin $sides]
        set list {}
        dict for {pair group} $transitions {
            lappend list [list {*}$pair $group]
        }
        lappend result [dict create type $type pin $pin sense $sense when $when \
            transitions $list]
    }
    return $result
}

# Write the `when` of an arc
#
# Combinational arcs of a unate pin need only the awake level of the sleep pin. Other
# arcs list their side states, with the sleep pin's own arcs taking the floating
# condition without its sleep literal.
proc arcs::condition {cell type pin sides} {
    set sleep [cvg_cell $cell sleep]
    set awake [expr {[asleep_level $cell] ? "!$sleep" : $sleep}]
    if {$pin eq $sleep} {
        set floating [cvg_cell $cell three_state]
        foreach literal [list "&!$sleep" "&$sleep"] {
            if {[string match "*$literal" $floating]} {
                set stripped [string range $floating 0 end-[string length $literal]]
                if {[same_states $cell $stripped $sides]} {
                    return $stripped
                }
            }
        }
    }
    if {$type eq "combinational"} {
        set data_sides {}
        foreach side $sides {
            lappend data_sides [dict remove $side $sleep]
        }
        set every [states [lsearch -all -inline -exact -not [cvg_cell $cell inputs] $pin]]
        set sensitising {}
        foreach side $every {
            set state [dict replace $side $sleep [expr {!([asleep_level $cell])}]]
            set low [output_level $cell [dict replace $state $pin 0]]
            set high [output_level $cell [dict replace $state $pin 1]]
            if {$low ne $high} {
                lappend sensitising $side
            }
        }
        if {[lsort $data_sides] eq [lsort $sensitising]} {
            return $awake
        }
        set terms {}
        foreach side $data_sides {
            lappend terms [minterm $side]
        }
        return "$awake&([join $terms |])"
    }
    set terms {}
    foreach side $sides {
        lappend terms [minterm $side]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms )|(])"
}

# True when an expression holds in exactly the given states of the other pins
proc arcs::same_states {cell expression sides} {
    set others [dict keys [lindex $sides 0]]
    set holding {}
    foreach state [states $others] {
        if {[evaluate $expression $state]} {
            lappend holding $state
        }
    }
    return [expr {[lsort $holding] eq [lsort $sides]}]
}
