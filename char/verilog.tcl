# Verilog model writer

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable supplies {VPWR VGND VPB VNB}
}

source [file join $verilog::root char liberty_read.tcl]

# Load the cell table
proc verilog::load_cells {} {
    variable root
    uplevel #0 [list source [file join $root cells cells.tcl]]
}

# Convert a Liberty expression to Verilog
#
# Liberty binds ^ tighter than & while Verilog binds & tighter than ^, so an XOR
# term under an AND is put in parentheses. Only the operators of the cell table are
# accepted (! & | ^ and parentheses), so a Liberty form with another meaning in
# Verilog (postfix ', + and * as OR and AND, a space as AND) fails instead of being
# copied wrongly.
proc verilog::expression {text {pins {}}} {
    variable tokens
    variable source $text
    variable known $pins

    # Split into tokens
    set tokens {}
    foreach {match space name symbol} [regexp -all -inline \
            {(\s+)|([A-Za-z_][A-Za-z0-9_]*)|(.)} $text] {
        if {$space ne ""} {
            continue
        }
        if {$name ne ""} {
            lappend tokens $name
        } elseif {$symbol in {! & | ^ ( )}} {
            lappend tokens $symbol
        } else {
            error "verilog.tcl: expression \"$text\" has unsupported character \"$symbol\""
        }
    }

    set result [parse_or]
    if {[llength $tokens] > 0} {
        error "verilog.tcl: expression \"$text\" has unexpected \"[lindex $tokens 0]\""
    }
    return $result
}

# Parse an OR of AND terms
proc verilog::parse_or {} {
    variable tokens
    set terms [list [parse_and]]
    while {[lindex $tokens 0] eq "|"} {
        set tokens [lrange $tokens 1 end]
        lappend terms [parse_and]
    }
    return [join $terms " | "]
}

# Parse an AND of XOR terms
proc verilog::parse_and {} {
    variable tokens
    set terms [list [parse_xor]]
    while {[lindex $tokens 0] eq "&"} {
        set tokens [lrange $tokens 1 end]
        lappend terms [parse_xor]
    }
    if {[llength $terms] == 1} {
        return [join [lindex $terms 0] " ^ "]
    }
    set result {}
    foreach term $terms {
        if {[llength $term] > 1} {
            lappend result "([join $term { ^ }])"
        } else {
            lappend result [lindex $term 0]
        }
    }
    return [join $result " & "]
}

# Parse an XOR of factors, returned as a list
proc verilog::parse_xor {} {
    variable tokens
    set factors [list [parse_factor]]
    while {[lindex $tokens 0] eq "^"} {
        set tokens [lrange $tokens 1 end]
        lappend factors [parse_factor]
    }
    return $factors
}

# Parse a pin, an inversion or a group
proc verilog::parse_factor {} {
    variable tokens
    variable source
    variable known
    set token [lindex $tokens 0]
    set tokens [lrange $tokens 1 end]
    switch -regexp -- $token {
        {^!$} {
            return "~[parse_factor]"
        }
        {^\($} {
            set inner [parse_or]
            if {[lindex $tokens 0] ne ")"} {
                error "verilog.tcl: expression \"$source\" has an unmatched ("
            }
            set tokens [lrange $tokens 1 end]
            return "($inner)"
        }
        {^[A-Za-z_]} {
            if {[llength $known] > 0 && $token ni $known} {
                error "verilog.tcl: expression \"$source\" names $token, which is not a pin"
            }
            return $token
        }
        default {
            if {$token eq ""} {
                error "verilog.tcl: expression \"$source\" is incomplete"
            }
            error "verilog.tcl: expression \"$source\" has unexpected \"$token\""
        }
    }
}

# Specify delays of a cell from its Liberty output pin
#
# Each delay is the table's entry at the middle of its grid (fourth slew, fourth
# load), in ns; where two arcs of a pin give the same transition, the slower wins. Returns a dict from input pin to a dict from transition (01 10 0z z1
# 1z z0) to delay.
proc verilog::liberty_delays {library cell} {
    set cells [liberty_read::children $library cell $cell]
    if {[llength $cells] != 1} {
        error "verilog.tcl: the Liberty file has no cell $cell"
    }
    set output [cvg_cell $cell output]
    set pins [liberty_read::children [lindex $cells 0] pin $output]
    if {[llength $pins] != 1} {
        error "verilog.tcl: cell $cell has no pin $output in the Liberty file"
    }
    set delays [dict create]
    foreach timing [liberty_read::children [lindex $pins 0] timing] {
        set attributes [lindex $timing 2]
        foreach key {related_pin timing_type} {
            if {![dict exists $attributes $key]} {
                error "verilog.tcl: cell $cell has a timing group with no $key"
            }
        }
        set pin [dict get $attributes related_pin]
        set type [dict get $attributes timing_type]
        foreach table {cell_rise cell_fall} {
            set groups [liberty_read::children $timing $table]
            if {[llength $groups] == 0} {
                continue
            }
            set values [dict get [lindex $groups 0 2] values]
            if {[llength $values] != 7} {
                error "verilog.tcl: cell $cell $pin $type $table has [llength $values] rows, not 7"
            }
            set row [split [lindex $values 3] ,]
            if {[llength $row] != 7} {
                error "verilog.tcl: cell $cell $pin $type $table has a row of [llength $row], not 7"
            }
            set value [string trim [lindex $row 3]]
            if {![string is double -strict $value]} {
                error "verilog.tcl: cell $cell $pin $type $table holds \"$value\""
            }
            set transition [dict get {
                combinational,cell_rise 01 combinational,cell_fall 10
                three_state_enable,cell_rise z1 three_state_enable,cell_fall z0
                three_state_disable,cell_rise 0z three_state_disable,cell_fall 1z
            } $type,$table]
            if {[dict exists $delays $pin $transition]} {
                set value [expr {max($value, [dict get $delays $pin $transition])}]
            }
            dict set delays $pin $transition $value
        }
    }
    return $delays
}

# Specify block lines of a cell
#
# A path gives all six transitions. One that the cell never makes from that pin
# takes the delay of the nearest it does make, so the simulator has no zero delay.
proc verilog::specify {cell delays} {
    set lines {}
    lappend lines "    specify"
    foreach pin [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]] {
        if {![dict exists $delays $pin]} {
            continue
        }
        set known [dict get $delays $pin]
        set values {}
        foreach transition {01 10 0z z1 1z z0} {
            set value ""
            foreach candidate [dict get {
                01 {01 z1 0z} 10 {10 z0 1z} 0z {0z 01 1z} z1 {z1 01 z0}
                1z {1z 10 0z} z0 {z0 10 z1}
            } $transition] {
                if {[dict exists $known $candidate]} {
                    set value [dict get $known $candidate]
                    break
                }
            }
            if {$value eq ""} {
                set value [lindex [dict values $known] 0]
            }
            lappend values [format %.3f $value]
        }
        lappend lines "        ($pin => [cvg_cell $cell output]) = ([join $values {, }]);"
    }
    lappend lines "    endspecify"
    return $lines
}

# Build one cell's model text
proc verilog::model {cell {delays ""}} {
    variable supplies
    set output [cvg_cell $cell output]
    set inputs [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    set function [expression [cvg_cell $cell function] $inputs]
    set floating [expression [cvg_cell $cell three_state] $inputs]

    set lines {}
    if {$delays eq ""} {
        lappend lines "// Generated by char/verilog.tcl from cells/cells.tcl; do not edit"
    } else {
        lappend lines "// Generated by char/verilog.tcl from cells/cells.tcl and the typical Liberty; do not edit"
    }
    lappend lines "`timescale 1ns/1ps"
    lappend lines "`default_nettype none"
    lappend lines ""
    lappend lines "`celldefine"
    lappend lines "module $cell ("

    # List the ports
    set ports {}
    lappend ports "    output $output"
    foreach pin $inputs {
        lappend ports "    input  $pin"
    }
    lappend lines "[join $ports ,\n]"
    lappend lines "`ifdef USE_POWER_PINS"
    set ports {}
    foreach supply $supplies {
        lappend ports "    input  $supply"
    }
    lappend lines "   ,[string trimleft [join $ports ,\n]]"
    lappend lines "`endif"
    lappend lines ");"
    lappend lines ""

    # Declare the supplies without power pins
    lappend lines "`ifndef USE_POWER_PINS"
    foreach supply $supplies kind {supply1 supply0 supply1 supply0} {
        lappend lines "    $kind $supply;"
    }
    lappend lines "`endif"
    lappend lines ""

    # Float exactly where the sleep device cuts the only conducting network
    lappend lines "    assign $output = ($floating) ? 1'bz : ($function);"
    lappend lines ""
    if {$delays ne ""} {
        lappend lines {*}[specify $cell $delays]
        lappend lines ""
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    lappend lines ""
    lappend lines "`default_nettype wire"
    return [join $lines \n]\n
}

# Write models for some cells
proc verilog::write {directory cells {liberty ""}} {
    variable root
    load_cells
    if {[llength $cells] == 0} {
        error "verilog.tcl: no cells named"
    }
    foreach cell $cells {
        if {![dict exists $::cvg_cells $cell]} {
            error "verilog.tcl: unknown cell $cell (not in [file join $root cells cells.tcl])"
        }
    }
    set library ""
    if {$liberty ne ""} {
        set library [liberty_read::read $liberty]
    }
    file mkdir $directory
    foreach cell $cells {
        set delays ""
        if {$library ne ""} {
            set delays [liberty_delays $library $cell]
        }
        set text [model $cell $delays]
        set path [file join $directory $cell.v]
        set channel [open $path.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.tmp $path
        puts "verilog.tcl: wrote $path"
    }
}

# Run from the command line
proc verilog::main {argv} {
    set liberty ""
    if {[lindex $argv 0] eq "-lib"} {
        set liberty [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/verilog.tcl ?-lib LIBERTY? OUTPUT_DIR CELL ..."
        exit 2
    }
    set cells [lassign $argv directory]
    if {[catch {write $directory $cells $liberty} message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    verilog::main $::argv
}
