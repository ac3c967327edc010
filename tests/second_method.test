# Output capacitance and disable arcs by a second method

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder second_method]
set templates [file join $cases second_method]
set library [file join $root lib]
set extracted [file join $root build extracted]

source [file join $root char corners.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root cells cells.tcl]
set corner_names [dict keys $corners::table]

# At 1 MHz inner nodes also follow Y through devices in weak inversion, which the
# characteriser's 1 ns charge step leaves behind, so the AC figure reads 3% to 14% high.
# 20% allows that and still fails a factor of 2 or the output net alone.
set capacitance_tolerance 0.20
set frequency 1e6
set amplitude 1

# Both transients use the same models and thresholds and differ only in time step and
# integration method, worth well under a picosecond, so 2% or 2 ps suffices.
set delay_tolerance 0.02
set delay_floor 2e-12

# Grid point and pull of the disable arcs
set disable_slew 0.122474
set disable_load 0.0005
set disable_pull 5e-6

# Look up a corner's supply and temperature
proc corner {name} {
    set settings [corners::get $name]
    return [dict create vdd [dict get $settings voltage] temp [dict get $settings temperature]]
}

# List a corner's model lines from the kit's combined library
proc kit_models {name} {
    return [join [corners::model_lines $name] \n]
}

# Map a cell's ports to instance nodes in the extracted order
#
# Supplies keep their names and every other port becomes prefix_port.
proc subckt_nodes {netlist cell prefix pins} {
    if {![file readable $netlist]} {
        error "$cell has no extracted netlist $netlist"
    }
    set text [regsub -all {\n\+} [read_text $netlist] " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no .subckt $cell"
    }
    set nodes {}
    set signals {}
    foreach port [regexp -all -inline {\S+} $ports] {
        set name [string tolower $port]
        if {$port in {VGND VNB VPB VPWR}} {
            lappend nodes $name
        } else {
            lappend nodes ${prefix}_$name
            lappend signals $port
        }
    }
    if {[lsort $signals] ne [lsort $pins]} {
        error "$netlist: $cell has ports \"$ports\", expected $pins and the supplies"
    }
    return $nodes
}

# Read a corner's committed Liberty file
proc read_liberty {name {folder ""}} {
    global library
    if {$folder eq ""} {
        set folder $library
    }
    set path [file join $folder cvg_$name.lib]
    if {![file readable $path]} {
        error "no Liberty file $path"
    }
    return [liberty_read::read $path]
}

# Find a cell's output pin Y
proc output_pin {library cell} {
    set block [only_group $library cell $cell "the Liberty"]
    return [only_group $block pin Y $cell]
}

# Read the output pin capacitance in pF
proc output_capacitance {library cell} {
    set attributes [lindex [output_pin $library $cell] 2]
    if {![dict exists $attributes capacitance]
            || ![string is double -strict [dict get $attributes capacitance]]} {
        error "$cell pin Y has no readable capacitance"
    }
    return [dict get $attributes capacitance]
}

# Find the timing group of an arc by its related pin and type
proc timing_group {library cell related type} {
    set found {}
    foreach timing [liberty_read::children [output_pin $library $cell] timing] {
        set attributes [lindex $timing 2]
        if {[dict exists $attributes related_pin] && [dict exists $attributes timing_type]
                && [dict get $attributes related_pin] eq $related
                && [dict get $attributes timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] $type arcs from $related, expected 1"
    }
    return [lindex $found 0]
}

# Read the timing sense and tables of an arc: each table's name and template, and a
# scalar table's value
proc arc_shape {timing} {
    set attributes [lindex $timing 2]
    if {![dict exists $attributes timing_sense]} {
        error "arc has no timing_sense"
    }
    set tables {}
    foreach child [lindex $timing 3] {
        set template [lindex $child 1 0]
        set entry [list [lindex $child 0] $template]
        if {$template eq "scalar"} {
            lappend entry [dict get [lindex $child 2] values]
        }
        lappend tables $entry
    }
    return [list [dict get $attributes timing_sense] [lsort -index 0 $tables]]
}

# Read one table entry at the named slew and load
proc table_entry {timing name slew load} {
    set attributes [lindex [only_group $timing $name delay_7x7 "the arc"] 2]
    foreach key {index_1 index_2 values} {
        if {![dict exists $attributes $key]} {
            error "table $name has no $key"
        }
    }
    set slews [split [string map {" " ""} [join [dict get $attributes index_1] ,]] ,]
    set loads [split [string map {" " ""} [join [dict get $attributes index_2] ,]] ,]
    set row [lsearch -real $slews $slew]
    set column [lsearch -real $loads $load]
    if {$row < 0 || $column < 0} {
        error "table $name has no entry at slew $slew ns, load $load pF"
    }
    set value [string trim [lindex [split [lindex [dict get $attributes values] $row] ,] $column]]
    if {![string is double -strict $value]} {
        error "table $name at slew $slew ns, load $load pF is \"$value\""
    }
    return $value
}

# Read the capacitance at each bias from the AC output
proc read_capacitance {log cell biases} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp "^\\s*capacitance\\s+$cell\\s+(.*)$" $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        lassign $words bias farads
        if {[llength $words] != 2 || ![string is double -strict $bias]
                || ![string is double -strict $farads] || [string match -nocase *n* $farads]} {
            error "$cell: unparsable ngspice line \"[string trim $line]\""
        }
        dict set found [format %.4f $bias] $farads
    }
    set values {}
    foreach bias $biases {
        set key [format %.4f $bias]
        if {![dict exists $found $key]} {
            error "$cell: no AC capacitance at $bias V in the ngspice output"
        }
        set farads [dict get $found $key]
        if {$farads <= 0} {
            error "$cell: AC capacitance at $bias V is $farads F, not positive"
        }
        lappend values $farads
    }
    if {[dict size $found] != [llength $biases]} {
        error "$cell: [dict size $found] AC points in the ngspice output, expected [llength $biases]"
    }
    return $values
}

# Compare the mean AC capacitance over the swing with the Liberty, returning the ratio
proc compare_capacitance {log cell biases picofarads} {
    global capacitance_tolerance
    set values [read_capacitance $log $cell $biases]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set ratio [expr {$mean / ($picofarads * 1e-12)}]
    set text [format "%s: AC %.4f fF against Liberty %.4f fF, ratio %.3f" \
        $cell [expr {$mean * 1e15}] [expr {$picofarads * 1e3}] $ratio]
    if {!(abs($ratio - 1) <= $capacitance_tolerance)} {
        error "$text, outside [expr {round($capacitance_tolerance * 100)}]%"
    }
    return $text
}

# Compare a time from the transient with a Liberty entry in ns
proc compare_time {what seconds nanoseconds} {
    global delay_tolerance delay_floor
    set liberty [expr {$nanoseconds * 1e-9}]
    set limit [expr {max($delay_tolerance * abs($liberty), $delay_floor)}]
    set text [format "%s: transient %.2f ps against Liberty %.2f ps" \
        $what [expr {$seconds * 1e12}] [expr {$liberty * 1e12}]]
    if {!(abs($seconds - $liberty) <= $limit)} {
        error "$text, more than [format %.2f [expr {$limit * 1e12}]] ps apart"
    }
    return $text
}

# List bias points across the swing, 0.1 to 0.9 of the supply
proc biases {vdd} {
    set points {}
    for {set step 1} {$step <= 9} {incr step} {
        lappend points [format %.4f [expr {0.1 * $step * $vdd}]]
    }
    return $points
}

# Cells whose output capacitance is checked, each in its named floating state
set capacitance_cells {cvg_nand2_f_1 cvg_a21oi_f_1 cvg_nor2_h_1 cvg_o21ai_h_1}

# Write the AC circuit of one cell: instance, state sources and the AC source on Y
proc capacitance_circuit {cell vdd} {
    global extracted amplitude
    set prefix [string range $cell 4 end]
    set output [cvg_cell $cell output]
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep] $output]
    set netlist [file join $extracted $cell.spice]
    set lines [list "x$prefix [join [subckt_nodes $netlist $cell $prefix $pins]] $cell"]
    dict for {pin level} [cvg_cell $cell float_state] {
        set node ${prefix}_[string tolower $pin]
        lappend lines "v$node $node 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines "v${prefix}_[string tolower $output] ${prefix}_[string tolower $output] 0 dc 0 ac $amplitude"
    return [join $lines \n]
}

# Run the AC session of a corner once and keep its output
proc capacitance_log {name} {
    global scratch extracted frequency amplitude capacitance_runs capacitance_cells
    if {[info exists capacitance_runs($name)]} {
        lassign $capacitance_runs($name) code result
        return -code $code $result
    }
    set code [catch {
        set vdd [dict get [corner $name] vdd]
        set includes {}
        set circuits {}
        set alters {}
        set measures {}
        foreach cell $capacitance_cells {
            set prefix [string range $cell 4 end]
            set source v${prefix}_[string tolower [cvg_cell $cell output]]
            lappend includes ".include \"[file join $extracted $cell.spice]\""
            lappend circuits [capacitance_circuit $cell $vdd]
            lappend alters "  alter @$source\[dc\] = \$bias"
            lappend measures "  let c_$prefix = -imag(i($source)) / (2 * pi * $frequency * $amplitude)" \
                "  echo \"capacitance $cell \$bias \$&c_$prefix\""
        }
        set deck [write_template output_capacitance.sp [list \
            @CORNER@ $name @MODELS@ [kit_models $name] \
            @TEMP@ [dict get [corner $name] temp] @VDD@ $vdd \
            @INCLUDES@ [join $includes \n] @CIRCUITS@ [join $circuits \n\n] \
            @ALTERS@ [join $alters \n] @MEASURES@ [join $measures \n] \
            @BIASES@ [biases $vdd] @FREQUENCY@ $frequency] \
            [file join $scratch capacitance_$name.sp]]
        puts "  AC session at $name, [llength [biases $vdd]] biases at $frequency Hz"
        flush stdout
        run_ngspice $deck
    } result]
    set capacitance_runs($name) [list $code $result]
    return -code $code $result
}

# Run the disable transient of a corner once and keep its figures
proc disable_figures {name} {
    global scratch extracted disable_slew disable_load disable_pull disable_runs
    if {[info exists disable_runs($name)]} {
        lassign $disable_runs($name) code result
        return -code $code $result
    }
    set code [catch {
        set vdd [dict get [corner $name] vdd]
        set netlist [file join $extracted cvg_nand2_f_1.spice]
        set start 0.5e-9
        set ramp [expr {$disable_slew * 1e-9 / 0.6}]
        set deck [write_template disable.sp [list \
            @CORNER@ $name @MODELS@ [kit_models $name] \
            @TEMP@ [dict get [corner $name] temp] @VDD@ $vdd @NETLIST@ $netlist \
            @SLEEP_NODES@ [subckt_nodes $netlist cvg_nand2_f_1 sleep {A B S Y}] \
            @DATA_NODES@ [subckt_nodes $netlist cvg_nand2_f_1 data {A B S Y}] \
            @START@ $start @END@ [format %.6g [expr {$start + $ramp}]] \
            @LOAD@ [expr {$disable_load * 1e-12}] @PULL@ $disable_pull \
            @STEP@ 1e-12 @STOP@ [format %.6g [expr {$start + $ramp + 3e-9}]] \
            @HALF@ [expr {0.5 * $vdd}] @TENTH@ [expr {0.1 * $vdd}] \
            @LOW@ [expr {0.2 * $vdd}] @HIGH@ [expr {0.8 * $vdd}]] \
            [file join $scratch disable_$name.sp]]
        puts "  disable transient at $name, slew $disable_slew ns, load $disable_load pF"
        flush stdout
        read_figures [run_ngspice $deck] \
            {sleep_level sleep_delay sleep_slew data_level data_delay data_slew}
    } result]
    set disable_runs($name) [list $code $result]
    return -code $code $result
}

# Check the simulated states against the cell table
test second_method-1.0 {the deck places each cell in its named floating state} -body {
    capacitance_circuit cvg_a21oi_f_1 1.8
} -result {xa21oi_f_1 a21oi_f_1_a1 a21oi_f_1_a2 a21oi_f_1_b1 a21oi_f_1_s vgnd vnb vpb vpwr a21oi_f_1_y cvg_a21oi_f_1
va21oi_f_1_a1 a21oi_f_1_a1 0 1.8
va21oi_f_1_a2 a21oi_f_1_a2 0 1.8
va21oi_f_1_b1 a21oi_f_1_b1 0 1.8
va21oi_f_1_s a21oi_f_1_s 0 0
va21oi_f_1_y a21oi_f_1_y 0 dc 0 ac 1}

# Compare output capacitance with AC admittance
foreach name $corner_names {
    foreach cell $capacitance_cells {
        set state [lmap {pin level} [cvg_cell $cell float_state] {string cat $pin = $level}]
        test second_method-1.1-$cell-$name "$cell output capacitance at $name, $state" -body {
            set picofarads [output_capacitance [read_liberty $name] $cell]
            set text [compare_capacitance [capacitance_log $name] $cell \
                [biases [dict get [corner $name] vdd]] $picofarads]
            puts "  $text"
            return within
        } -result within
    }
}

# Compare disable arcs with a separate transient
foreach name $corner_names {
    test second_method-2.1-$name "S falling disables Y from 0 at $name" -body {
        set timing [timing_group [read_liberty $name] cvg_nand2_f_1 S three_state_disable]
        set figures [disable_figures $name]
        set vdd [dict get [corner $name] vdd]
        if {[dict get $figures sleep_level] > 0.1 * $vdd} {
            error "Y starts at [dict get $figures sleep_level] V, not near 0"
        }
        set load [expr {$disable_load + [output_capacitance [read_liberty $name] cvg_nand2_f_1]}]
        puts "  [compare_time "cell_rise of S" [dict get $figures sleep_delay] \
            [table_entry $timing cell_rise $disable_slew $load]]"
        puts [format "  20%% to 80%% time under the pull %.1f ps, written as 0" \
            [expr {[dict get $figures sleep_slew] * 1e12}]]
        return within
    } -result within

    test second_method-2.2-$name "A rising disables Y from 1 at $name" -body {
        set timing [timing_group [read_liberty $name] cvg_nand2_f_1 A three_state_disable]
        set figures [disable_figures $name]
        set vdd [dict get [corner $name] vdd]
        if {[dict get $figures data_level] < 0.9 * $vdd} {
            error "Y starts at [dict get $figures data_level] V, not near $vdd"
        }
        set load [expr {$disable_load + [output_capacitance [read_liberty $name] cvg_nand2_f_1]}]
        puts "  [compare_time "cell_fall of A" [dict get $figures data_delay] \
            [table_entry $timing cell_fall $disable_slew $load]]"
        puts [format "  20%% to 80%% time under the pull %.1f ps, written as 0" \
            [expr {[dict get $figures data_slew] * 1e12}]]
        return within
    } -result within

    test second_method-2.3-$name "the S disable arc is 0 to Z only, with a 0 transition, at $name" -body {
        arc_shape [timing_group [read_liberty $name] cvg_nand2_f_1 S three_state_disable]
    } -result {negative_unate {{cell_rise delay_7x7} {rise_transition scalar 0}}}

    test second_method-2.4-$name "the A disable arc is 1 to Z only, with a 0 transition, at $name" -body {
        arc_shape [timing_group [read_liberty $name] cvg_nand2_f_1 A three_state_disable]
    } -result {positive_unate {{cell_fall delay_7x7} {fall_transition scalar 0}}}
}

# Fail on missing inputs and bad results
set empty [file join $scratch empty]
file mkdir $empty

test second_method-3.1 {a missing Liberty file fails} -body {
    read_liberty tt_025C_1v80 $empty
} -returnCodes error -match glob -result "no Liberty file *cvg_tt_025C_1v80.lib"

test second_method-3.2 {a missing netlist fails} -body {
    subckt_nodes [file join $empty cvg_nand2_f_1.spice] cvg_nand2_f_1 nand2 {A B S Y}
} -returnCodes error -match glob -result "cvg_nand2_f_1 has no extracted netlist *"

test second_method-3.3 {a missing ngspice fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) $empty
} -body {
    run_ngspice [file join $scratch capacitance_tt_025C_1v80.sp]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result "ngspice is not on PATH"

test second_method-3.4 {an ngspice error fails} -body {
    set deck [file join $scratch broken.sp]
    write_text $deck "* broken\n.include [file join $empty none.spice]\n.end\n"
    run_ngspice $deck
} -returnCodes error -match glob -result "ngspice failed on *"

set nine [biases 1.80]

# Write an AC output with every point at one value
proc flat_log {cell farads} {
    global nine
    set lines {}
    foreach bias $nine {
        lappend lines "capacitance $cell $bias $farads"
    }
    return [join $lines \n]
}

test second_method-3.5 {a garbled AC output fails} -body {
    set log [string map {3.085E-15 3.08.5E-15} [flat_log cvg_nand2_f_1 3.085E-15]]
    compare_capacitance $log cvg_nand2_f_1 $nine 0.003085
} -returnCodes error -match glob -result "cvg_nand2_f_1: unparsable ngspice line *"

test second_method-3.6 {an AC output with a missing point fails} -body {
    set log [join [lrange [split [flat_log cvg_nand2_f_1 3.085E-15] \n] 1 end] \n]
    compare_capacitance $log cvg_nand2_f_1 $nine 0.003085
} -returnCodes error -match glob -result "cvg_nand2_f_1: no AC capacitance at 0.1800 V*"

test second_method-3.7 {half the Liberty capacitance fails} -body {
    compare_capacitance [flat_log cvg_nand2_f_1 1.5425E-15] cvg_nand2_f_1 $nine 0.003085
} -returnCodes error -match glob -result "*ratio 0.500, outside 20%"

test second_method-3.8 {capacitance just inside the tolerance passes} -body {
    list [string match *1.199 [compare_capacitance [flat_log cvg_nand2_f_1 3.699E-15] \
            cvg_nand2_f_1 $nine 0.003085]] \
        [string match *0.801 [compare_capacitance [flat_log cvg_nand2_f_1 2.472E-15] \
            cvg_nand2_f_1 $nine 0.003085]]
} -result {1 1}

test second_method-3.9 {capacitance just outside the tolerance fails} -body {
    list [catch {compare_capacitance [flat_log cvg_nand2_f_1 3.705E-15] cvg_nand2_f_1 \
            $nine 0.003085}] \
        [catch {compare_capacitance [flat_log cvg_nand2_f_1 2.465E-15] cvg_nand2_f_1 \
            $nine 0.003085}]
} -result {1 1}

test second_method-3.10 {a garbled transient output fails} -body {
    read_figures "figure sleep_level 0.03\nfigure sleep_delay 2.09e-1O\n" \
        {sleep_level sleep_delay}
} -returnCodes error -match glob -result "unparsable ngspice line *"

test second_method-3.11 {a transient output without a figure fails} -body {
    read_figures "figure sleep_level 0.03\n" {sleep_level sleep_delay}
} -returnCodes error -result "no figure sleep_delay in the ngspice output"

test second_method-3.12 {delays just inside the tolerance pass} -body {
    list [compare_time d 213.0e-12 0.209] [compare_time d 68.9e-12 0.067]
} -result {{d: transient 213.00 ps against Liberty 209.00 ps} {d: transient 68.90 ps against Liberty 67.00 ps}}

test second_method-3.13 {delays just outside the tolerance fail} -body {
    list [catch {compare_time d 213.3e-12 0.209}] [catch {compare_time d 69.1e-12 0.067}] \
        [catch {compare_time d 104.5e-12 0.209}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
