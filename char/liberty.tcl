# Liberty writer

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corners and their kit libraries
    variable corners {
        tt_025C_1v80 {process tt voltage 1.80 temperature 25 kit sky130_fd_sc_hd__tt_025C_1v80.lib}
        ss_100C_1v60 {process ss voltage 1.60 temperature 100 kit sky130_fd_sc_hd__ss_100C_1v60.lib}
    }

    variable units {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    }
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        nom_process nom_voltage nom_temperature
    }
    variable supplies {VPWR VGND VPB VNB}
}

# Load the cell table
proc liberty::load_cells {} {
    variable root
    uplevel #0 [list source [file join $root cells cells.tcl]]
}

# Find a corner's kit Liberty file
proc liberty::kit_file {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "liberty.tcl: unknown corner $corner (known: [dict keys $corners])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "liberty.tcl: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        [dict get $corners $corner kit]]
    if {![file readable $path]} {
        error "liberty.tcl: kit Liberty file $path not found"
    }
    return $path
}

# Read the kit library header
#
# Only the text before the first cell is read. Values keep the kit's spelling so that
# they are copied without rounding.
proc liberty::kit_header {corner} {
    variable units
    variable thresholds
    variable supplies
    variable corners

    set path [kit_file $corner]
    set channel [open $path r]
    set text ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        append text $line \n
    }
    close $channel

    set header [dict create]
    foreach name [concat $units $thresholds] {
        if {![regexp "\\m$name\\s*:\\s*\"?(\[^\";\]+?)\"?\\s*;" $text -> value]} {
            error "liberty.tcl: $path has no $name"
        }
        dict set header $name [string trim $value]
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)} $text \
            -> scale unit]} {
        error "liberty.tcl: $path has no capacitive_load_unit"
    }
    dict set header capacitive_load_unit [list $scale $unit]

    # Copy the corner's operating conditions
    set pattern "operating_conditions\\s*\\(\\s*\"?$corner\"?\\s*\\)\\s*\\{(\[^\}\]*)\\}"
    if {![regexp $pattern $text -> body]} {
        error "liberty.tcl: $path has no operating_conditions $corner"
    }
    set conditions [dict create]
    foreach name {process voltage temperature tree_type} {
        if {![regexp "\\m$name\\s*:\\s*\"?(\[^\";\]+?)\"?\\s*;" $body -> value]} {
            error "liberty.tcl: $path operating_conditions $corner has no $name"
        }
        dict set conditions $name [string trim $value]
    }
    dict set header operating_conditions $conditions

    foreach supply $supplies {
        if {![regexp "voltage_map\\s*\\(\\s*\"?$supply\"?\\s*,\\s*(\[^)\\s\]+)\\s*\\)" \
                $text -> value]} {
            error "liberty.tcl: $path has no voltage_map for $supply"
        }
        dict set header voltage_map $supply $value
    }

    # Check the kit file against the corner
    set expected [dict get $corners $corner]
    foreach {name key} {nom_voltage voltage nom_temperature temperature} {
        if {abs([dict get $header $name] - [dict get $expected $key]) > 1e-6} {
            error "liberty.tcl: $path gives $name [dict get $header $name],\
                corner $corner needs [dict get $expected $key]"
        }
    }
    return $header
}

# Read a cell's area from its LEF abstract
proc liberty::lef_area {cell lefdir} {
    set path [file join $lefdir $cell.lef]
    if {![file exists $path]} {
        error "liberty.tcl: cell $cell has no LEF abstract $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set sizes {}
    set number {([0-9]+(?:\.[0-9]*)?|\.[0-9]+)}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$inside && $keyword eq "END" && [lindex $words 1] eq $cell} {
            set inside 0
            continue
        }
        if {$inside && $keyword eq "SIZE"} {
            if {![regexp "^\\s*SIZE\\s+$number\\s+BY\\s+$number\\s*;\\s*$" $line \
                    -> width height] || $width <= 0 || $height <= 0} {
                error "liberty.tcl: cell $cell has a garbled SIZE line in $path:\
                    [string trim $line]"
            }
            lappend sizes [list $width $height]
        }
    }
    if {$found == 0} {
        error "liberty.tcl: cell $cell has no MACRO $cell in $path"
    }
    if {[llength $sizes] == 0} {
        error "liberty.tcl: cell $cell has no SIZE line in $path"
    }
    if {[llength $sizes] > 1} {
        error "liberty.tcl: cell $cell has more than one SIZE line in $path"
    }
    lassign [lindex $sizes 0] width height
    return [expr {$width * $height}]
}

# Format a number for Liberty
proc liberty::number {value} {
    set text [format %.6f $value]
    return [regsub {(\.[0-9]*?)0+$} $text {\1}]
}

# Write the library header
proc liberty::write_header {channel corner header} {
    variable units
    variable thresholds

    puts $channel "library (\"cvg_$corner\") \{"
    puts $channel "    technology (\"cmos\");"
    puts $channel "    delay_model : \"table_lookup\";"
    foreach name $units {
        puts $channel "    $name : \"[dict get $header $name]\";"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    puts $channel "    capacitive_load_unit ($scale, \"$unit\");"
    puts $channel ""

    foreach name $thresholds {
        puts $channel "    $name : [dict get $header $name];"
    }
    puts $channel ""

    puts $channel "    default_operating_conditions : \"$corner\";"
    puts $channel "    operating_conditions (\"$corner\") \{"
    dict for {name value} [dict get $header operating_conditions] {
        if {$name eq "tree_type"} {
            set value "\"$value\""
        }
        puts $channel "        $name : $value;"
    }
    puts $channel "    \}"
    puts $channel ""

    dict for {supply value} [dict get $header voltage_map] {
        puts $channel "    voltage_map (\"$supply\", $value);"
    }
}

# Write one cell
proc liberty::write_cell {channel cell area} {
    puts $channel ""
    puts $channel "    cell (\"$cell\") \{"
    puts $channel "        area : [number $area];"

    # Write the supply pins
    foreach {pin type bias} {
        VPWR primary_power VPB
        VGND primary_ground VNB
        VPB nwell {}
        VNB pwell {}
    } {
        puts $channel "        pg_pin (\"$pin\") \{"
        puts $channel "            pg_type : \"$type\";"
        puts $channel "            voltage_name : \"$pin\";"
        if {$bias ne ""} {
            puts $channel "            related_bias_pin : \"$bias\";"
        } else {
            puts $channel "            physical_connection : \"device_layer\";"
        }
        puts $channel "        \}"
    }

    # Write the inputs
    foreach pin [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]] {
        puts $channel "        pin (\"$pin\") \{"
        puts $channel "            direction : \"input\";"
        puts $channel "            related_power_pin : \"VPWR\";"
        puts $channel "            related_ground_pin : \"VGND\";"
        puts $channel "        \}"
    }

    # Write the output
    puts $channel "        pin (\"[cvg_cell $cell output]\") \{"
    puts $channel "            direction : \"output\";"
    puts $channel "            function : \"[cvg_cell $cell function]\";"
    puts $channel "            three_state : \"[cvg_cell $cell three_state]\";"
    puts $channel "            power_down_function : \"(!VPWR + VGND)\";"
    puts $channel "            related_power_pin : \"VPWR\";"
    puts $channel "            related_ground_pin : \"VGND\";"
    puts $channel "        \}"
    puts $channel "    \}"
}

# Write a library for some cells at one corner
proc liberty::write {corner output cells {lefdir ""}} {
    variable root
    load_cells
    if {$lefdir eq ""} {
        set lefdir [file join $root lef]
    }
    if {[llength $cells] == 0} {
        error "liberty.tcl: no cells named"
    }

    # Collect everything before opening the output
    set header [kit_header $corner]
    set areas {}
    foreach cell $cells {
        if {![dict exists $::cvg_cells $cell]} {
            error "liberty.tcl: unknown cell $cell (not in [file join $root cells cells.tcl])"
        }
        dict set areas $cell [lef_area $cell $lefdir]
    }

    set temporary $output.tmp
    set channel [open $temporary w]
    puts $channel "/* Generated by char/liberty.tcl from cells/cells.tcl and lef/; do not edit */"
    write_header $channel $corner $header
    dict for {cell area} $areas {
        write_cell $channel $cell $area
    }
    puts $channel "\}"
    close $channel
    file rename -force $temporary $output
}

# Run from the command line
proc liberty::main {argv} {
    set usage "usage: tclsh char/liberty.tcl ?-lef DIR? CORNER OUTPUT.lib CELL ..."
    set lefdir ""
    if {[lindex $argv 0] eq "-lef"} {
        set lefdir [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3} {
        puts stderr $usage
        exit 2
    }
    set cells [lassign $argv corner output]
    if {[catch {write $corner $output $cells $lefdir} message]} {
        puts stderr $message
        exit 1
    }
    puts "liberty.tcl: wrote $output ([llength $cells] cells, $corner)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    liberty::main $::argv
}
