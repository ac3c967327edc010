# Liberty writer

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]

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

source [file join $liberty::root char corners.tcl]

# Load the cell table
proc liberty::load_cells {} {
    variable root
    uplevel #0 [list source [file join $root cells cells.tcl]]
}

# Find a corner's kit Liberty file
proc liberty::kit_file {corner} {
    if {[catch {corners::kit_liberty $corner} path]} {
        error "liberty.tcl: $path"
    }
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
    set expected [corners::get $corner]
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
proc liberty::number {value {digits 6}} {
    set text [format %.${digits}f $value]
    set text [regsub {(\.[0-9]*?)0+$} $text {\1}]
    return [regsub {\.$} $text {}]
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
    puts $channel ""

    # Table templates; each table gives its own index
    puts $channel "    lu_table_template (\"delay_7x7\") \{"
    puts $channel "        variable_1 : \"input_net_transition\";"
    puts $channel "        variable_2 : \"total_output_net_capacitance\";"
    puts $channel "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");"
    puts $channel "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");"
    puts $channel "    \}"
    puts $channel "    power_lut_template (\"energy_7x7\") \{"
    puts $channel "        variable_1 : \"input_transition_time\";"
    puts $channel "        variable_2 : \"total_output_net_capacitance\";"
    puts $channel "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");"
    puts $channel "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");"
    puts $channel "    \}"
}

# Write one cell
#
# result is the characteriser's dict for the cell at this corner, or empty for a
# functional view with no tables.
proc liberty::write_cell {channel cell area {result ""}} {
    puts $channel ""
    puts $channel "    cell (\"$cell\") \{"
    puts $channel "        area : [number $area];"

    # Write the leakage of every input state
    if {$result ne ""} {
        set total 0.0
        foreach entry [dict get $result leakage] {
            lassign $entry state watts
            set when {}
            dict for {pin value} $state {
                lappend when [expr {$value ? $pin : "!$pin"}]
            }
            puts $channel "        leakage_power () \{"
            puts $channel "            when : \"[join $when &]\";"
            puts $channel "            value : [number [expr {$watts * 1e9}] 9];"
            puts $channel "        \}"
            set total [expr {$total + $watts}]
        }
        set mean [expr {$total / [llength [dict get $result leakage]]}]
        puts $channel "        cell_leakage_power : [number [expr {$mean * 1e9}] 9];"
    }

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
        if {$result ne ""} {
            set rise [dict get $result capacitance [list $pin rise]]
            set fall [dict get $result capacitance [list $pin fall]]
            puts $channel "            capacitance : [picofarads [expr {0.5 * ($rise + $fall)}]];"
            puts $channel "            rise_capacitance : [picofarads $rise];"
            puts $channel "            fall_capacitance : [picofarads $fall];"
        }
        puts $channel "            related_power_pin : \"VPWR\";"
        puts $channel "            related_ground_pin : \"VGND\";"
        puts $channel "        \}"
    }

    # Write the output
    puts $channel "        pin (\"[cvg_cell $cell output]\") \{"
    puts $channel "            direction : \"output\";"
    puts $channel "            function : \"[cvg_cell $cell function]\";"
    puts $channel "            three_state : \"[cvg_cell $cell three_state]\";"
    if {$result ne ""} {
        puts $channel "            capacitance : [picofarads [dict get $result output_capacitance_f]];"
        puts $channel "            max_capacitance : [number [lindex [dict get $result loads] end]];"
    }
    puts $channel "            power_down_function : \"(!VPWR + VGND)\";"
    puts $channel "            related_power_pin : \"VPWR\";"
    puts $channel "            related_ground_pin : \"VGND\";"
    if {$result ne ""} {
        write_arcs $channel $result
    }
    puts $channel "        \}"
    puts $channel "    \}"
}

# Load index of the delay and slew tables in pF
#
# Every output is three-state, and OpenSTA counts a three-state pin's own capacitance
# as part of the net it drives, so these tables are indexed by the total net
# capacitance: the external load each column was measured at plus the output pin's
# capacitance as written, as in the kit's three-state cells. Power tables keep the
# external load.
proc liberty::net_loads {result} {
    set pin [picofarads [dict get $result output_capacitance_f]]
    return [lmap load [dict get $result loads] {expr {$load + $pin}}]
}

# Write the timing and internal power groups of an output
#
# Each arc carries the tables of the directions it was measured in, and nothing
# else, because OpenSTA warns about a table an arc cannot use. A disable arc's
# transition is a scalar 0, as in the kit, because OpenSTA gives a pin the worst slew
# of all its arcs, and the weak pull's slew would time every receiver of the net.
proc liberty::write_arcs {channel result} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set net_loads [net_loads $result]
    foreach arc [dict get $result arcs] {
        set tables [dict get $arc tables]
        puts $channel "            timing () \{"
        puts $channel "                related_pin : \"[dict get $arc pin]\";"
        puts $channel "                timing_type : \"[dict get $arc type]\";"
        puts $channel "                timing_sense : \"[dict get $arc sense]\";"
        puts $channel "                when : \"[dict get $arc when]\";"
        foreach output {rise fall} {
            if {![dict exists $tables $output]} {
                continue
            }
            write_table $channel cell_$output delay_7x7 $slews $net_loads \
                [dict get $tables $output delay_s] 1e9
            if {[dict get $arc type] eq "three_state_disable"} {
                puts $channel "                ${output}_transition (\"scalar\") \{"
                puts $channel "                    values (\"0\");"
                puts $channel "                \}"
            } else {
                write_table $channel ${output}_transition delay_7x7 $slews $net_loads \
                    [dict get $tables $output slew_s] 1e9
            }
        }
        puts $channel "            \}"
    }

    # Energy of the arcs that move the output to a rail
    foreach arc [dict get $result arcs] {
        set tables [dict get $arc tables]
        set energies {}
        foreach output {rise fall} {
            if {[dict exists $tables $output energy_j]} {
                lappend energies $output
            }
        }
        if {[llength $energies] == 0} {
            continue
        }
        puts $channel "            internal_power () \{"
        puts $channel "                related_pin : \"[dict get $arc pin]\";"
        puts $channel "                when : \"[dict get $arc when]\";"
        foreach output $energies {
            write_table $channel ${output}_power energy_7x7 $slews $loads \
                [dict get $tables $output energy_j] 1e12
        }
        puts $channel "            \}"
    }
}

# Write one 7 by 7 table, scaling SI values to the library's units
proc liberty::write_table {channel name template slews loads rows scale} {
    puts $channel "                $name (\"$template\") \{"
    puts $channel "                    index_1 (\"[join $slews {, }]\");"
    puts $channel "                    index_2 (\"[join [lmap load $loads {number $load 9}] {, }]\");"
    set lines {}
    foreach row $rows {
        lappend lines "\"[join [lmap value $row {number [expr {$value * $scale}] 6}] {, }]\""
    }
    puts $channel "                    values ([join $lines ", \\\n                        "]);"
    puts $channel "                \}"
}

# Capacitance in pF from farads
proc liberty::picofarads {farads} {
    return [number [expr {$farads * 1e12}] 6]
}

# Write a library for some cells at one corner
proc liberty::write {corner output cells {lefdir ""} {results ""}} {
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
    set figures [dict create]
    if {$results ne ""} {
        foreach cell $cells {
            dict set figures $cell [read_result $cell $corner $results]
        }
    }

    set temporary $output.tmp
    set channel [open $temporary w]
    if {$results eq ""} {
        puts $channel "/* Generated by char/liberty.tcl from cells/cells.tcl and lef/; do not edit */"
    } else {
        puts $channel "/* Generated by char/liberty.tcl from cells/cells.tcl, lef/ and char/characterise.tcl; do not edit */"
    }
    write_header $channel $corner $header
    dict for {cell area} $areas {
        set result ""
        if {[dict exists $figures $cell]} {
            set result [dict get $figures $cell]
        }
        write_cell $channel $cell $area $result
    }
    puts $channel "\}"
    close $channel
    file rename -force $temporary $output
}

# Read a characterisation result and check its shape
proc liberty::read_result {cell corner folder} {
    set path [file join $folder $cell.tcl]
    if {![file readable $path]} {
        error "liberty.tcl: cell $cell has no characterisation result $path"
    }
    set reader [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message] || [catch {$reader eval {set result}} result]} {
        interp delete $reader
        error "liberty.tcl: cell $cell: $path is not a readable result"
    }
    interp delete $reader
    if {[catch {dict size $result}]} {
        error "liberty.tcl: cell $cell: $path is not a readable result"
    }
    foreach key {cell corner slews loads leakage capacitance output_capacitance_f arcs} {
        if {![dict exists $result $key]} {
            error "liberty.tcl: cell $cell: $path has no $key"
        }
    }
    if {[dict get $result cell] ne $cell || [dict get $result corner] ne $corner} {
        error "liberty.tcl: cell $cell: $path holds [dict get $result cell] at\
            [dict get $result corner], not $cell at $corner"
    }

    # Check every figure is a number, so a garbled entry names its arc
    if {[llength [dict get $result slews]] != 7 || [llength [dict get $result loads]] != 7} {
        error "liberty.tcl: cell $cell: $path needs 7 slews and 7 loads"
    }
    set numbers [concat [dict get $result slews] [dict get $result loads] \
        [dict get $result output_capacitance_f] \
        [dict values [dict get $result capacitance]]]
    foreach entry [dict get $result leakage] {
        lappend numbers [lindex $entry 1]
    }
    foreach value $numbers {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "liberty.tcl: cell $cell: $path has \"$value\" where a number belongs"
        }
    }
    foreach arc [dict get $result arcs] {
        set name "[dict get $arc type] [dict get $arc pin]"
        dict for {output figures} [dict get $arc tables] {
            dict for {figure rows} $figures {
                if {[llength $rows] != 7} {
                    error "liberty.tcl: cell $cell: arc $name $output $figure has\
                        [llength $rows] rows, not 7"
                }
                set slew 0
                foreach row $rows {
                    if {[llength $row] != 7} {
                        error "liberty.tcl: cell $cell: arc $name $output $figure slew\
                            $slew has [llength $row] loads, not 7"
                    }
                    set load 0
                    foreach value $row {
                        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                            error "liberty.tcl: cell $cell: arc $name $output $figure at\
                                slew $slew, load $load is \"$value\""
                        }
                        incr load
                    }
                    incr slew
                }
            }
        }
    }
    return $result
}

# Run from the command line
proc liberty::main {argv} {
    set usage "usage: tclsh char/liberty.tcl ?-lef DIR? ?-results DIR? CORNER OUTPUT.lib CELL ..."
    set lefdir ""
    set results ""
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -lef {set lefdir [lindex $argv 1]}
            -results {set results [lindex $argv 1]}
            default {
                puts stderr $usage
                exit 2
            }
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3} {
        puts stderr $usage
        exit 2
    }
    set cells [lassign $argv corner output]
    if {[catch {write $corner $output $cells $lefdir $results} message]} {
        puts stderr $message
        exit 1
    }
    puts "liberty.tcl: wrote $output ([llength $cells] cells, $corner)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    liberty::main $::argv
}
