# OpenSTA reading of the gated outputs

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root cells cells.tcl]
source [file join $root char corners.tcl]
source [file join $root char liberty_read.tcl]

set scratch [scratch_folder opensta_reading]
set templates [file join $cases opensta]
set library [file join $root lib]
set drawn [drawn_cells]

# Grid point of the reading: fourth slew, fourth load
set column 3
set row 3

# OpenSTA prints six digits in ns and pF
set tolerance 2e-6

# Split a Liberty index or values row into numbers
proc numbers {text where} {
    set result {}
    foreach word [regexp -all -inline {[^\s,]+} [join $text " "]] {
        if {![string is double -strict $word]} {
            error "$where holds \"$word\""
        }
        lappend result $word
    }
    return $result
}

# Read what a reading needs of one cell from a Liberty file
#
# Returns the output pin capacitance, the external load index of the power tables, the
# net load index of the delay tables, the input slew index, and each combinational
# arc's delay and slew at the reading's grid point.
proc cell_tables {path cell} {
    global column row
    set block [only_group [liberty_read::read $path] cell $cell [file tail $path]]
    set output [cvg_cell $cell output]
    set pin [only_group $block pin $output $cell]
    set attributes [lindex $pin 2]
    if {![dict exists $attributes capacitance]} {
        error "$cell pin $output has no capacitance"
    }
    set result [dict create capacitance [dict get $attributes capacitance]]

    # Take the power index from the first internal power table
    set power [lindex [liberty_read::children $pin internal_power] 0 3 0]
    if {$power eq ""} {
        error "$cell has no internal power table"
    }
    dict set result external [numbers [dict get [lindex $power 2] index_2] "$cell power index"]

    foreach timing [liberty_read::children $pin timing] {
        set timing_attributes [lindex $timing 2]
        set type [dict get $timing_attributes timing_type]
        if {$type ni {combinational three_state_enable}} {
            continue
        }
        set related [dict get $timing_attributes related_pin]
        foreach {table edge figure} {
            cell_rise rise delay cell_fall fall delay
            rise_transition rise slew fall_transition fall slew
        } {
            set groups [liberty_read::children $timing $table]
            if {$type eq "three_state_enable" && [llength $groups] == 0} {
                continue
            }
            set group [only_group $timing $table * "$cell $type arc from $related"]
            set values [dict get [lindex $group 2] values]
            set where "$cell $related $table"
            dict set result net [numbers [dict get [lindex $group 2] index_2] "$where index_2"]
            dict set result slews [numbers [dict get [lindex $group 2] index_1] "$where index_1"]
            dict set result arcs [list $type $related $edge] $figure \
                [lindex [numbers [lindex $values $row] $where] $column]
        }
    }
    if {![dict exists $result arcs]} {
        error "$cell has no combinational arc"
    }
    return $result
}

# Read the net capacitance, each arc's delay and slew, and the pin's slews
proc read_reading {log} {
    set sections [dict create]
    set name ""
    foreach line [split $log \n] {
        if {[regexp {^section (\w+)$} $line -> name]} {
            dict set sections $name ""
        } elseif {$name ne ""} {
            dict append sections $name $line\n
        }
    }
    foreach name {net arcs pin} {
        if {![dict exists $sections $name]} {
            error "OpenSTA log has no $name section"
        }
    }
    if {![regexp -line {^\s*Total capacitance:\s*(\S+)\s*$} [dict get $sections net] -> net]
            || ![string is double -strict $net]} {
        error "OpenSTA log has no single total capacitance"
    }
    set result [dict create net $net]

    # Arc blocks give the type, then each edge with its delay and slew
    set type ""
    set edge ""
    foreach line [split [dict get $sections arcs] \n] {
        if {[regexp {^Arc type: (.*)$} $line -> name]} {
            set type [string map {"tristate enable" three_state_enable
                "tristate disable" three_state_disable} $name]
            continue
        }
        if {[regexp {^(\w+) (\^|v) -> \w+ (\^|v|Z1|Z0|1Z|0Z)$} $line -> pin from to]} {
            set edge [list $type $pin [dict get {^ rise v fall Z1 rise Z0 fall 1Z fall 0Z rise} $to]]
            continue
        }
        if {[regexp {^(Delay|Slew) = (\S+)$} $line -> figure value]} {
            if {$edge eq "" || ![string is double -strict $value]} {
                error "unreadable OpenSTA arc line \"$line\""
            }
            dict set result arcs $edge [string tolower $figure] $value
        }
    }
    if {![dict exists $result arcs]} {
        error "OpenSTA log has no arcs"
    }
    foreach edge {rise fall} {
        if {![regexp -line "^slew $edge (\\S+)$" [dict get $sections pin] -> value]
                || ![string is double -strict $value]} {
            error "OpenSTA log has no $edge slew of the pin"
        }
        dict set result slew_$edge $value
    }
    return $result
}

# Run OpenSTA on one cell of a Liberty file at its external load and slew, once
proc reading {path cell corner} {
    global readings
    set key [list $path $cell $corner]
    if {![info exists readings($key)]} {
        set readings($key) [list [catch {run_reading $path $cell $corner} result] $result]
    }
    lassign $readings($key) code result
    return -code $code $result
}

proc run_reading {path cell corner} {
    global scratch column row
    require_tool sta
    set tables [cell_tables $path $cell]
    set output [cvg_cell $cell output]
    set arcs {}
    foreach pin [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]] {
        lappend arcs "report_dcalc -from dut/$pin -to dut/$output -digits 6"
    }
    set name [file rootname [file tail $path]]_$cell
    set script [write_template reading.tcl [list @CELL@ $cell @CORNER@ $corner \
        @LIBERTY@ $path @NETLIST@ [cell_netlist $cell [file join $scratch $name.v]] \
        @OUTPUT@ $output @SLEW@ [lindex [dict get $tables slews] $row] \
        @LOAD@ [lindex [dict get $tables external] $column] @ARCS@ [join $arcs \n]] \
        [file join $scratch $name.tcl]]
    set here [pwd]
    cd $scratch
    set failed [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    cd $here
    if {$failed || [regexp -line {^(Error|Warning).*$} $log found]} {
        error "OpenSTA failed on $script: [expr {$failed ? $log : $found}]"
    }
    return [list $tables [read_reading $log]]
}

# Check that the net looks up the column measured at its external load
proc net_reading {tables reading} {
    global column tolerance
    set external [lindex [dict get $tables external] $column]
    set pin [dict get $tables capacitance]
    set index [lindex [dict get $tables net] $column]
    set net [dict get $reading net]
    set text [format "net %.3f fF, index %.3f fF = %.3f fF external + %.3f fF pin" \
        [expr {$net * 1e3}] [expr {$index * 1e3}] [expr {$external * 1e3}] [expr {$pin * 1e3}]]
    if {abs($net - ($external + $pin)) > $tolerance} {
        error "$text: OpenSTA's net is not the external load plus the pin"
    }
    if {abs($net - $index) > $tolerance} {
        error "$text: the net falls off the column measured at [format %.3f [expr {$external * 1e3}]] fF"
    }
    return $text
}

# Check that each driven arc looks up the table at the measured load
proc delay_reading {tables reading} {
    global tolerance
    set count 0
    dict for {key figures} [dict get $tables arcs] {
        lassign $key type pin edge
        if {![dict exists $figures delay]} {
            continue
        }
        if {![dict exists $reading arcs $key delay]} {
            error "OpenSTA gives no $type $edge from $pin"
        }
        set table [dict get $figures delay]
        set found [dict get $reading arcs $key delay]
        if {abs($found - $table) > $tolerance} {
            error "$type $pin to $edge: OpenSTA looks up $found ns, the table holds $table ns\
                at the measured load"
        }
        incr count
    }
    return "$count delays are the table entries"
}

# Check that the pin's slews are those of the arcs that drive it
#
# OpenSTA gives a pin the greatest slew of all its arcs. An enable arc drives Y from the
# other rail and can be a little slower than the combinational arc, so the greatest of
# both is expected; a disable arc must never set it.
proc slew_reading {tables reading} {
    global tolerance
    set lines {}
    foreach edge {rise fall} {
        set slowest 0
        set combinational 0
        dict for {key figures} [dict get $tables arcs] {
            lassign $key type pin direction
            if {$direction ne $edge || ![dict exists $figures slew]} {
                continue
            }
            set slowest [expr {max($slowest, [dict get $figures slew])}]
            if {$type eq "combinational"} {
                set combinational [expr {max($combinational, [dict get $figures slew])}]
            }
        }
        set slew [dict get $reading slew_$edge]
        lappend lines [format "%s slew %.2f ps, driven arcs %.2f ps, combinational %.2f ps" \
            $edge [expr {$slew * 1e3}] [expr {$slowest * 1e3}] [expr {$combinational * 1e3}]]
        if {abs($slew - $slowest) > $tolerance} {
            error "[lindex $lines end]: the pin takes the slew of a disable arc"
        }
    }
    return [join $lines ", "]
}

# Read every drawn cell at both corners
foreach corner [dict keys $corners::table] {
    foreach cell $drawn {
        test opensta_reading-1.1-$cell-$corner "$cell net at $corner looks up its measured column" -body {
            lassign [reading [file join $library cvg_$corner.lib] $cell $corner] tables found
            puts "  $cell $corner: [net_reading $tables $found]"
            return looked_up
        } -result looked_up

        test opensta_reading-1.2-$cell-$corner "$cell output at $corner takes the slew of its driven arcs" -body {
            lassign [reading [file join $library cvg_$corner.lib] $cell $corner] tables found
            puts "  $cell $corner: [slew_reading $tables $found]"
            return driven
        } -result driven

        test opensta_reading-1.3-$cell-$corner "$cell arcs at $corner look up the measured load" -body {
            lassign [reading [file join $library cvg_$corner.lib] $cell $corner] tables found
            puts "  $cell $corner: [delay_reading $tables $found]"
            return looked_up
        } -result looked_up
    }
}

# The Liberty before the net index and scalar disable transitions fails both
set before [file join $templates before_tt.lib]

test opensta_reading-2.1 {the earlier external load index falls off the measured column} -body {
    lassign [reading $before cvg_inv_f_1 tt_025C_1v80] tables found
    failure {net_reading $tables $found}
} -result {net 8.670 fF, index 6.337 fF = 6.337 fF external + 2.333 fF pin: the net falls off the column measured at 6.337 fF}

test opensta_reading-2.2 {the earlier external load index looks up a slower delay} -body {
    lassign [reading $before cvg_inv_f_1 tt_025C_1v80] tables found
    failure {delay_reading $tables $found}
} -match glob -result {* OpenSTA looks up * ns, the table holds * ns at the measured load}

test opensta_reading-2.3 {the earlier disable transitions set the pin's slew} -body {
    lassign [reading $before cvg_inv_f_1 tt_025C_1v80] tables found
    failure {slew_reading $tables $found}
} -result {rise slew 594.79 ps, driven arcs 68.48 ps, combinational 68.48 ps: the pin takes the slew of a disable arc}

# Fail on bad readings
test opensta_reading-3.1 {a net just past the tolerance off its column fails} -body {
    set tables [dict create capacitance 0.002 external {0 0 0 0.006} net {0 0 0 0.008}]
    list [catch {net_reading $tables {net 0.0080019}}] [catch {net_reading $tables {net 0.0080021}}] \
        [catch {net_reading $tables {net 0.0079979}}]
} -result {0 1 1}

# One combinational arc per edge and an enable arc that falls
set arc_tables [dict create arcs [dict create \
    {combinational A rise} {delay 0.1 slew 0.05} \
    {combinational A fall} {delay 0.1 slew 0.04} \
    {three_state_enable S fall} {delay 0.2 slew 0.045}]]
set arc_reading {{combinational A rise} {delay 0.1} {combinational A fall} {delay 0.1}
    {three_state_enable S fall} {delay 0.2}}

test opensta_reading-3.2 {a pin slew just past the tolerance above or below the driven arcs fails} -body {
    lmap slew {0.05 0.0500021 0.0499979 0.0500019} {
        catch {slew_reading $arc_tables [dict create arcs $arc_reading slew_rise $slew slew_fall 0.045]}
    }
} -result {0 1 1 0}

test opensta_reading-3.3 {the slower of the combinational and enable slews is taken in both orders} -body {
    set found {}
    foreach {combinational enable} {0.04 0.045 0.045 0.04} {
        set tables [dict create arcs [dict create \
            {combinational A rise} {delay 0.1 slew 0.05} \
            {combinational A fall} [dict create delay 0.1 slew $combinational] \
            {three_state_enable S fall} [dict create delay 0.2 slew $enable]]]
        lappend found [catch {slew_reading $tables \
            [dict create arcs $arc_reading slew_rise 0.05 slew_fall 0.045]}]
    }
    set found
} -result {0 0}

test opensta_reading-3.4 {a looked-up delay just past the tolerance off the table fails} -body {
    set found {}
    foreach delay {0.100001 0.1000021 0.0999979} {
        set reading [dict create arcs [dict replace $arc_reading {combinational A fall} \
            [dict create delay $delay]]]
        lappend found [catch {delay_reading $arc_tables $reading}]
    }
    lappend found [failure {delay_reading $arc_tables [dict create arcs [dict remove $arc_reading {three_state_enable S fall}]]}]
} -result {0 1 1 {OpenSTA gives no three_state_enable fall from S}}

test opensta_reading-3.5 {a log without its net section fails} -body {
    read_reading "section arcs\nsection pin\n"
} -returnCodes error -result {OpenSTA log has no net section}

test opensta_reading-3.6 {a garbled delay fails} -body {
    read_reading "section net\n Total capacitance: 0.008\nsection arcs\nArc type: combinational\nA ^ -> Y v\nDelay = fast\nsection pin\n"
} -returnCodes error -result {unreadable OpenSTA arc line "Delay = fast"}

test opensta_reading-3.7 {a log without the pin's slew fails} -body {
    read_reading "section net\n Total capacitance: 0.008\nsection arcs\nArc type: combinational\nA ^ -> Y v\nDelay = 0.1\nsection pin\nslew rise 0.05\n"
} -returnCodes error -result {OpenSTA log has no fall slew of the pin}

test opensta_reading-3.8 {a missing OpenSTA fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) $scratch
} -body {
    run_reading [file join $library cvg_tt_025C_1v80.lib] cvg_inv_f_1 tt_025C_1v80
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(sta)
} -returnCodes error -result {sta is not on PATH}

file delete -force $scratch
cleanupTests
