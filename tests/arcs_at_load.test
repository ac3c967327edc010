# Arc tables at the external load

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts arcs_at_load.tcl]
package require json::write

set scratch [scratch_folder arcs_at_load]
set canned [file join $cases arcs_at_load]

# Hand values of the canned case
#
# The canned cell is an ideal inverter (a B-source of vdd - v(a) while S is high)
# behind 20 kohm, with 4 fF on its output pin in the Liberty. A straight ramp of length T into R and C
# reaches level p of the swing after the ramp at
#   t = RC ln(RC (exp(T/RC) - 1) / (T (1 - p)))
# from the ramp's start, so the 50% delay is that time at p = 0.5 less T/2, and the
# 20% to 80% slew is RC ln 4 once the 20% point lies beyond the ramp. At a slew of
# 5 ps (T = 8.333 ps):
#   index 10 fF, external 6 fF (RC 120 ps): delay 83.20 ps, slew 166.36 ps
#   index 10 fF, not lowered (RC 200 ps):  delay 138.64 ps, slew 277.26 ps
#   index 5 fF, external 1 fF (RC 20 ps):   delay 14.01 ps, slew 27.73 ps
proc ramp_delay {resistance capacitance slew} {
    set tau [expr {$resistance * $capacitance}]
    set ramp [expr {$slew / 0.6}]
    return [expr {$tau * log(2.0 * $tau * (exp($ramp / $tau) - 1.0) / $ramp) - $ramp / 2.0}]
}

proc ramp_slew {resistance capacitance} {
    return [expr {$resistance * $capacitance * log(4.0)}]
}

# Copy the canned case into a folder of its own
proc canned_copy {name} {
    global scratch canned
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $canned signoff] [file join $folder signoff]
    file copy [file join $canned lib] [file join $folder lib]
    return $folder
}

# Run the script on a case folder
proc check_case {folder} {
    return [run_script scripts/arcs_at_load.tcl -out [file join $folder signoff] \
        -lib [file join $folder lib] -run [file join $folder run]]
}

# Paths of a case folder's files
proc report_path {folder} {
    return [file join $folder signoff report.json]
}

proc deck_path {folder} {
    return [file join $folder signoff models cvg_inv_f_1 tt_025C_1v80 arcs1-0.sp]
}

proc liberty_path {folder} {
    return [file join $folder lib cvg_tt_025C_1v80.lib]
}

# Write a report from a list of name and text pairs
proc write_report {folder items} {
    json::write indented 1
    set entries {}
    foreach {name text} $items {
        lappend entries [json::write object name [json::write string $name] \
            status [json::write string fail] text [json::write string $text]]
    }
    write_text [report_path $folder] [json::write object checks [json::write object \
        arcs [json::write object status [json::write string fail] \
        items [json::write array {*}$entries]]]]
}

# Items of a report as name and text pairs
proc report_pairs {folder} {
    set result {}
    foreach item [dict get [json::json2dict [read_text [report_path $folder]]] checks arcs items] {
        lappend result [dict get $item name] [dict get $item text]
    }
    return $result
}

# Lines of an output that begin with a word
proc lines_of {output word} {
    return [lsearch -all -inline -glob [split $output \n] "$word *"]
}

# Count line of an output
proc count_line {output} {
    return [lindex [lsearch -all -inline -glob [split $output \n] "arcs at external load: *"] end]
}

# Printed line of an item at one net load
proc item_line {output name load} {
    set found [lsearch -all -inline -glob [split $output \n] "* $name: *net $load fF*"]
    if {[llength $found] != 1} {
        error "[llength $found] lines for $name at $load fF"
    }
    return [lindex $found 0]
}

# Replace the first row of a table of the canned Liberty
proc set_first_row {text table values} {
    set row [join [lmap value $values {format %.9g [expr {$value / 1e-9}]}] ", "]
    if {![regsub "(${table} \\(\"delay_2x2\"\\) \\{\[^\\}\]*values \\(\")\[^\"\]*" $text "\\1$row" text]} {
        error "no $table table in the canned Liberty"
    }
    return $text
}

# Procedures

test arcs_at_load-1.1 {the 5% bar fails just past it and passes just inside, for a slow and a fast table} -body {
    lmap table {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {
        dict get [arcs_at_load::judge $table 100e-12] pass
    }
} -result {0 1 0 1}

test arcs_at_load-1.2 {the 2 ps floor fails just past it and passes just inside, for a slow and a fast table} -body {
    lmap table {12.01e-12 11.99e-12 7.99e-12 8.01e-12} {
        dict get [arcs_at_load::judge $table 10e-12] pass
    }
} -result {0 1 0 1}

test arcs_at_load-1.3 {a line names the net load, its split, the gap and the side state} -body {
    set item [dict create name cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/fall table_value 155.9e-12 \
        slew 122.474e-12 load 17.1073e-15 external 14.7743e-15 pin_capacitance 2.333e-15 \
        inputs {A S}]
    list [arcs_at_load::verdict_line $item 148.4e-12 {A 0 S 1}] \
        [arcs_at_load::verdict_line [dict replace $item table_value 155.7e-12] 148.4e-12 {A 0 S 1}]
} -result {{fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/fall: table 155.9 ps at slew 122.5 ps, net 17.11 fF (14.77 fF external + 2.333 fF pin); ngspice 148.4 ps (+5.1%, allowed 7.42 ps) from A=0 S=1} {pass cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/fall: table 155.7 ps at slew 122.5 ps, net 17.11 fF (14.77 fF external + 2.333 fF pin); ngspice 148.4 ps (+4.9%, allowed 7.42 ps) from A=0 S=1}}

test arcs_at_load-1.4 {a grid point is found within the report's four digits and nowhere else} -body {
    set loads {0.002833 0.00349875 0.00505094 0.00866987 0.0171073}
    list [arcs_at_load::grid_index $loads 1000.0 8.67 load] \
        [failure {arcs_at_load::grid_index $loads 1000.0 8.68 load}]
} -result {3 {0 values of load round to 8.68}}

test arcs_at_load-1.5 {a when is evaluated on the side inputs and fails on another pin} -body {
    list [arcs_at_load::holds {!A&!B} {A 0 B 0}] [arcs_at_load::holds {B&!S} {B 1 S 1}] \
        [arcs_at_load::holds {!S_B} {S_B 0}] [failure {arcs_at_load::holds {A&S} {S 1}}]
} -result {1 0 1 {when "A&S" names A, which is no side input}}

test arcs_at_load-1.6 {a waveform with a NaN fails} -body {
    failure {arcs_at_load::read_table [file join $canned wrdata_nan.txt] 4}
} -result {wrdata_nan.txt line 3 has "nan", which is not a number}

test arcs_at_load-1.7 {a waveform with a short row fails} -body {
    failure {arcs_at_load::read_table [file join $canned wrdata_short.txt] 4}
} -result {wrdata_short.txt line 3 has 3 values, expected 4}

test arcs_at_load-1.8 {an output that never reaches 80% fails its slew} -body {
    set item [dict create pin A output Y edge rise kind slew input_threshold_pct_fall 0.5 \
        output_threshold_pct_rise 0.5 slew_lower_threshold_pct_rise 0.2 \
        slew_upper_threshold_pct_rise 0.8]
    set candidate [dict create deck arcs1-0.sp run 1 file wrdata_flat.txt \
        vectors {v(a) v(s) v(y)} edge {1e-10 1.08333333e-10 1.8 0} direction fall]
    failure {arcs_at_load::measure $item $candidate 1.8 $canned}
} -result {no rise crossing of 1.44 after 1.353e-10 s}

test arcs_at_load-1.9 {a lowered run without a load line of its own gets one, and the next run its value back} -setup {
    set folder [file join $scratch copy]
    file mkdir $folder
    write_text [file join $folder deck.sp] [join {
        {* carried load}
        {.param vdd=1.8}
        {va a 0 pwl(0 0 1 0)}
        {cload_y y 0 1f}
        {.control}
        {alter cload_y = 2e-15}
        {tran 1e-12 1e-9}
        {wrdata run.0.txt v(a) v(y)}
        {tran 1e-12 1e-9}
        {wrdata run.1.txt v(a) v(y)}
        {tran 1e-12 1e-9}
        {wrdata run.2.txt v(a) v(y)}
        {.endc}
        {.end}} \n]
} -body {
    set deck [arcs_at_load::read_deck [file join $folder deck.sp]]
    arcs_at_load::write_copy $deck {1 {cload_y 1.5e-15}} [file join $folder copy.sp]
    lrange [split [read_text [file join $folder copy.sp]] \n] 5 end-2
} -result {{alter cload_y = 2e-15} {tran 1e-12 1e-9} {wrdata run.0.txt v(a) v(y)} {alter cload_y = 1.5e-15} {tran 1e-12 1e-9} {wrdata run.1.txt v(a) v(y)} {alter cload_y = 2e-15} {tran 1e-12 1e-9} {wrdata run.2.txt v(a) v(y)}}

test arcs_at_load-1.10 {a gap of exactly the 2 ps floor passes} -body {
    dict get [arcs_at_load::judge 2e-12 0.0] pass
} -result 1

test arcs_at_load-1.11 {SPICE numbers take their scale suffix} -body {
    list [arcs_at_load::spice_number 1meg] [arcs_at_load::spice_number 2mil] \
        [format %.4g [arcs_at_load::spice_number 3f]] [arcs_at_load::spice_number 4m] \
        [arcs_at_load::spice_number 5] [failure {arcs_at_load::spice_number 6x7}]
} -result {1000000.0 5.08e-5 3e-15 0.004 5.0 {"6x7" is not a number}}

test arcs_at_load-1.12 {a waveform of one row fails and one of two rows is read} -setup {
    write_text [file join $scratch one_row.txt] " 0 0.0 1.8\n"
    write_text [file join $scratch two_rows.txt] " 0 0.0 1.8\n 1e-12 0.1 1.7\n"
} -body {
    list [failure {arcs_at_load::read_table [file join $scratch one_row.txt] 3}] \
        [arcs_at_load::read_table [file join $scratch two_rows.txt] 3]
} -result {{one_row.txt holds 1 rows, too few for a waveform} {{0 1e-12} {0.0 0.1} {1.8 1.7}}}

test arcs_at_load-1.14 {a control line that cannot be followed names its line} -setup {
    set folder [file join $scratch unfollowed]
    file mkdir $folder
    write_text [file join $folder deck.sp] [join {
        {* unfollowed}
        {.param vdd=1.8}
        {va a 0 pwl(0 0 1 0)}
        {cload_y y 0 1f}
        {.control}
        {alter cload_y = 2e-15}
        {alter @va[dc] = 1}
        {tran 1e-12 1e-9}
        {.endc}
        {.end}} \n]
} -body {
    failure {arcs_at_load::read_deck [file join $folder deck.sp]}
} -result {deck.sp line 7: cannot follow "alter @va[dc] = 1"}

test arcs_at_load-1.16 {a pwl edge that ends exactly where the window starts lies outside it} -body {
    set points {0 0 1e-9 0 2e-9 1.8 3e-9 1.8}
    list [llength [arcs_at_load::pwl_edges $points 2e-9 5e-9]] \
        [llength [arcs_at_load::pwl_edges $points 1.999e-9 5e-9]]
} -result {0 1}

test arcs_at_load-1.17 {a level within 5% of a rail is that rail, and just past it neither} -body {
    lmap value {1.0 1.0001 19.0 18.9999} {arcs_at_load::level $value 20.0}
} -result {0 {} 1 {}}

test arcs_at_load-1.18 {a value rounds to a four-digit figure within half its last digit} -body {
    lmap value {171.64 171.66 171.54} {arcs_at_load::rounds_to $value 171.6}
} -result {1 0 0}

test arcs_at_load-1.19 {sources and capacitors inside an inline subcircuit are not the bench's} -setup {
    set folder [file join $scratch inline]
    file mkdir $folder
    write_text [file join $folder deck.sp] [join {
        {* inline subcircuit}
        {.param vdd=1.8}
        {.subckt cell a y}
        {vinner inner 0 pwl(0 0 1 1.8)}
        {cinner y 0 5f}
        {.ends}
        {va a 0 pwl(0 0 1 0)}
        {cload_y y 0 1f}
        {.control}
        {tran 1e-12 1e-9}
        {.endc}
        {.end}} \n]
} -body {
    set deck [arcs_at_load::read_deck [file join $folder deck.sp]]
    list [dict keys [dict get $deck nodes]] [dict keys [dict get $deck capacitors]] \
        [dict get [lindex [dict get $deck runs] 0] start]
} -result {a cload_y 0.0}

test arcs_at_load-1.20 {the worst item of a corner is kept in both orders} -body {
    set found {}
    foreach order {{first second} {second first}} {
        set worst [dict create]
        foreach name $order {
            set verdict [expr {$name eq "first" ? {gap 1e-12 allowed 2e-12} : {gap -3e-12 allowed 4e-12}}]
            set worst [arcs_at_load::keep_worst $worst tt $verdict $name]
        }
        set worst [arcs_at_load::keep_worst $worst ss {gap 1e-12 allowed 4e-12} third]
        lappend found [lindex [dict get $worst tt] 1] [lindex [dict get $worst ss] 1]
    }
    set found
} -result {{second, gap 3 ps of 4 ps allowed} {third, gap 1 ps of 4 ps allowed} {second, gap 3 ps of 4 ps allowed} {third, gap 1 ps of 4 ps allowed}}

test arcs_at_load-1.21 {a deck without a control section fails} -setup {
    set folder [file join $scratch no_control]
    file mkdir $folder
    write_text [file join $folder deck.sp] "* no control\n.param vdd=1.8\ncload_y y 0 1f\n.end\n"
} -body {
    failure {arcs_at_load::read_deck [file join $folder deck.sp]}
} -result {deck.sp has no .control section}

test arcs_at_load-1.22 {a garbled waveform value is named in a row that also holds zeros} -setup {
    write_text [file join $scratch garbled_row.txt] " 0 0.0 1.8\n 1e-12 0.0 1.7q\n"
} -body {
    failure {arcs_at_load::read_table [file join $scratch garbled_row.txt] 3}
} -result {garbled_row.txt line 2 has "1.7q", which is not a number}

# Canned case end to end

puts "  running the canned case"
set base [canned_copy base]
set base_result [check_case $base]

test arcs_at_load-2.1 {the canned case passes every delay and slew item and skips the rest} -body {
    lassign $base_result code output
    list $code [llength [lines_of $output pass]] [llength [lines_of $output fail]] \
        [count_line $output]
} -result {0 8 0 {arcs at external load: 8 of 8 items within 5% or 2 ps}}

test arcs_at_load-2.2 {ngspice gives the hand value at the external load, not at the index value} -body {
    lassign $base_result code output
    set result {}
    foreach {name hand index} [list \
            delay/A-Y@S/rise [ramp_delay 20e3 6e-15 5e-12] [ramp_delay 20e3 10e-15 5e-12] \
            slew/A-Y@S/fall [ramp_slew 20e3 6e-15] [ramp_slew 20e3 10e-15]] {
        set line [item_line $output cvg_inv_f_1/tt_025C_1v80/$name 10]
        regexp {ngspice (\S+) ps} $line -> ngspice
        set ngspice [expr {$ngspice * 1e-12}]
        puts [format "  %s at 10 fF: ngspice %.4g ps, hand %.4g ps at 6 fF, %.4g ps at 10 fF" \
            $name [expr {$ngspice / 1e-12}] [expr {$hand / 1e-12}] [expr {$index / 1e-12}]]
        lappend result [expr {abs($ngspice - $hand) < 0.002 * $hand}] \
            [expr {abs($ngspice - $index) > 0.3 * $index}]
    }
    set result
} -result {1 1 1 1}

test arcs_at_load-2.3 {only the matched runs have their load lowered in the copy} -body {
    set copy [file join $base run cvg_inv_f_1 tt_025C_1v80 arcs1-0.sp]
    regexp -all -inline -line {^alter cload_y = \S+$} [read_text $copy]
} -result {{alter cload_y = 6e-15} {alter cload_y = 6e-15} {alter cload_y = 1e-15} {alter cload_y = 1e-15} {alter cload_y = 1e-14} {alter cload_y = 1e-14}}

test arcs_at_load-2.4 {tables just past and just inside the bar are judged as printed} -setup {
    set folder [canned_copy boundary]
    puts "  measuring the canned case in process"
    lassign [arcs_at_load::evaluate [file join $folder signoff] [file join $folder lib] \
        [file join $folder run]] items outcomes
    set figures [dict create]
    set index 0
    foreach item $items {
        dict set figures [dict get $item kind]/[dict get $item edge]/[dict get $item column] \
            [dict get $outcomes $index figure]
        incr index
    }

    # Past and inside 5% at 10 fF, past and inside 2 ps at 5 fF, slow and fast tables.
    # The two 2.01 ps gaps differ only in their last bits, where the slew's is larger.
    set tables [dict create]
    foreach {key near far} {
            delay/rise {+2.01e-12} 1.0501
            delay/fall {-1.99e-12} 1.0499
            slew/rise {-2.01e-12} 0.9499
            slew/fall {+1.99e-12} 0.9501} {
        lassign [split $key /] kind edge
        dict set tables $key [list \
            [expr {[dict get $figures $kind/$edge/0] + $near}] \
            [expr {[dict get $figures $kind/$edge/1] * $far}]]
    }
    set text [read_text [liberty_path $folder]]
    foreach {key table} {delay/rise cell_rise delay/fall cell_fall slew/rise rise_transition
            slew/fall fall_transition} {
        set text [set_first_row $text $table [dict get $tables $key]]
    }
    write_text [liberty_path $folder] $text
    set pairs {}
    foreach {name text} [report_pairs $folder] {
        if {[regexp {/(delay|slew)/A-Y@S/(rise|fall)$} $name -> kind edge]} {
            set column [expr {[string match "*load 10 fF*" $text] ? 1 : 0}]
            set value [lindex [dict get $tables $kind/$edge] $column]
            set text [regsub {the table gives \S+ ps} $text \
                "the table gives [format %.4g [expr {$value / 1e-12}]] ps"]
        }
        lappend pairs $name $text
    }
    write_report $folder $pairs
} -body {
    puts "  running the boundary case"
    lassign [check_case $folder] code output
    set result [list $code]
    foreach {name load} {delay/A-Y@S/rise 10 delay/A-Y@S/fall 10 slew/A-Y@S/rise 10
            slew/A-Y@S/fall 10 delay/A-Y@S/rise 5 delay/A-Y@S/fall 5 slew/A-Y@S/rise 5
            slew/A-Y@S/fall 5} {
        set line [item_line $output cvg_inv_f_1/tt_025C_1v80/$name $load]
        regexp {^(\S+) .*ngspice \S+ ps \(([^,]*), allowed (\S+) ps\)} $line -> verdict percent allowed
        lappend result "$name $load fF $verdict $percent $allowed"
    }
    lappend result [lsearch -inline -glob [split $output \n] "worst at *"] [count_line $output]
} -result {1 {delay/A-Y@S/rise 10 fF fail +5.0% 4.16} {delay/A-Y@S/fall 10 fF pass +5.0% 4.16} {slew/A-Y@S/rise 10 fF fail -5.0% 8.32} {slew/A-Y@S/fall 10 fF pass -5.0% 8.32} {delay/A-Y@S/rise 5 fF fail +14.3% 2} {delay/A-Y@S/fall 5 fF pass -14.2% 2} {slew/A-Y@S/rise 5 fF fail -7.2% 2} {slew/A-Y@S/fall 5 fF pass +7.2% 2} {worst at tt_025C_1v80: cvg_inv_f_1/tt_025C_1v80/slew/A-Y@S/rise, gap 2.01 ps of 2 ps allowed} {arcs at external load: 4 of 8 items within 5% or 2 ps}}

# Enable items: the wakeup stand-in of tests/cases/wakeup, whose hand delay from S
# after A toggled is 20.4 ps and slew 34.7 ps at 0.5 fF external (tests/wakeup.test)
set slews_ns "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5"
set loads_pf "0.0025, 0.00316575, 0.00471794, 0.00833687, 0.0167743, 0.0364461, 0.082"

# Write a case whose Liberty has the stand-in's S enable arc with a first delay and
# slew entry, and whose report names both at the first grid point
proc enable_case {name delay slew {include 1} {kinds {delay slew}} {extra ""}} {
    global scratch cases slews_ns loads_pf
    set folder [file join $scratch $name]
    file delete -force $folder
    set models [file join $folder signoff models cvg_inv_f_1 tt_025C_1v80]
    file mkdir $models [file join $folder signoff netlists] [file join $folder lib]
    set netlist [file join $folder signoff netlists cvg_inv_f_1.spice]
    file copy [file join $cases wakeup fake_inv.spice] $netlist
    set lines [list "* arcs1-0 at tt, 1.8 V, 25 C" ".option seed=1 gmin=1e-15" ".temp 25" ".param vdd=1.8"]
    if {$include} {
        lappend lines ".include \"$netlist\""
    }
    lappend lines "vvgnd vgnd 0 0" ".control" "quit" ".endc" ".end"
    write_text [file join $models arcs1-0.sp] [join $lines \n]\n

    set text [read_text [liberty_path $::canned]]
    set tables {}
    foreach {table value} [list cell_fall $delay fall_transition $slew] {
        set rows [list "\"[join [concat [expr {$value / 1e-9}] [lrepeat 6 0.1]] {, }]\""]
        lappend rows {*}[lrepeat 6 "\"[join [lrepeat 7 0.1] {, }]\""]
        lappend tables "$table (\"delay_7x7\") { index_1 (\"$slews_ns\"); index_2 (\"$loads_pf\");\
            values ([join $rows {, }]); }"
    }
    set arc "timing () { related_pin : \"S\"; timing_type : \"three_state_enable\";\
        timing_sense : \"positive_unate\"; when : \"A\"; [join $tables] }"
    set text [string map [list "capacitance : 0.004;" "capacitance : 0.002; $arc $extra"] $text]
    write_text [liberty_path $folder] $text

    set pairs {}
    foreach {kind value} [list delay $delay slew $slew] {
        if {$kind ni $kinds} {
            continue
        }
        lappend pairs cvg_inv_f_1/tt_025C_1v80/$kind/S-Y@A/fall [format "the table gives %.4g ps at\
            slew 10 ps (a straight ramp), load 2.5 fF, Y starting at 1.8 V; ngspice 30 ps (-10%%,\
            allowed 2 ps) from A=1 S=0" [expr {$value / 1e-12}]]
    }
    write_report $folder $pairs
    return $folder
}

test arcs_at_load-5.1 {an enable item runs the wakeup starts at its grid point and gives the hand figures} -body {
    lassign [check_case [enable_case enable 20.4e-12 34.7e-12]] code output
    set found [list $code]
    foreach {kind hand} {delay 20.4 slew 34.7} {
        set line [item_line $output cvg_inv_f_1/tt_025C_1v80/$kind/S-Y@A/fall 2.5]
        regexp {ngspice (\S+) ps.* from (.*)$} $line -> ngspice from
        lappend found [string range $line 0 3] [expr {abs($ngspice - $hand) < 1.0}]
        if {$kind eq "delay"} {
            lappend found $from
        }
    }
    lappend found [count_line $output]
} -result {0 pass 1 {A=1 S=0 (after A toggled)} pass 1 {arcs at external load: 2 of 2 items within 5% or 2 ps}}

test arcs_at_load-5.2 {an enable table that is faster or slower than the wakeup starts fails both ways} -body {
    lassign [check_case [enable_case enable_off 17.3e-12 39.0e-12]] code output
    list $code [lmap line [lines_of $output fail] {lindex [split $line :] 0}] [count_line $output]
} -result {1 {{fail cvg_inv_f_1/tt_025C_1v80/delay/S-Y@A/fall} {fail cvg_inv_f_1/tt_025C_1v80/slew/S-Y@A/fall}} {arcs at external load: 0 of 2 items within 5% or 2 ps}}

test arcs_at_load-5.3 {a deck without the cell's netlist fails its enable items} -body {
    lassign [check_case [enable_case enable_no_netlist 20.4e-12 34.7e-12 0]] code output
    list $code [lindex [lines_of $output fail] 0]
} -result {1 {fail cvg_inv_f_1/tt_025C_1v80/delay/S-Y@A/fall: arcs1-0.sp includes no netlist of cvg_inv_f_1}}

test arcs_at_load-5.4 {a lone enable item is simulated} -body {
    lassign [check_case [enable_case enable_lone 20.4e-12 34.7e-12 1 delay]] code output
    list $code [string range [item_line $output cvg_inv_f_1/tt_025C_1v80/delay/S-Y@A/fall 2.5] 0 3] \
        [count_line $output]
} -result {0 pass {arcs at external load: 1 of 1 items within 5% or 2 ps}}

test arcs_at_load-5.5 {an enable item takes the arc of its own pin and when, beside arcs that share one of them} -body {
    set tables {}
    foreach table {cell_fall fall_transition} {
        lappend tables "$table (\"delay_7x7\") { index_1 (\"$slews_ns\"); index_2 (\"$loads_pf\");\
            values ([join [lrepeat 7 "\"[join [lrepeat 7 0.1] {, }]\""] {, }]); }"
    }
    set extra {}
    foreach {pin when} {S !A B A} {
        lappend extra "timing () { related_pin : \"$pin\"; timing_type : \"three_state_enable\";\
            timing_sense : \"positive_unate\"; when : \"$when\"; [join $tables] }"
    }
    lassign [check_case [enable_case enable_shared 20.4e-12 34.7e-12 1 {delay slew} [join $extra]]] \
        code output
    list $code [count_line $output]
} -result {0 {arcs at external load: 2 of 2 items within 5% or 2 ps}}

# Missing and garbled figures

test arcs_at_load-3.1 {garbled item texts fail their items and leave the others} -setup {
    set folder [canned_copy garbled_text]
    set pairs [report_pairs $folder]
    lset pairs 3 [string map {"at slew 5 ps" "at slew five ps"} [lindex $pairs 3]]
    lset pairs 5 [string map {" (a straight ramp)" ""} [lindex $pairs 5]]
    write_report $folder $pairs
} -body {
    lassign [check_case $folder] code output
    list $code {*}[lines_of $output fail] [count_line $output]
} -result {1 {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: slew "five" is not a number} {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/fall: cannot parse the item text "the table gives 83.2 ps at slew 5 ps, load 10 fF; ngspice 138.6 ps (-40.0%, allowed 6.93 ps) from A=0 S=1"} {arcs at external load: 6 of 8 items within 5% or 2 ps}}

test arcs_at_load-3.2 {a report without the arcs section fails} -setup {
    set folder [canned_copy no_arcs]
    write_text [report_path $folder] {{"checks": {"liberty": {"status": "pass", "items": []}}}}
} -body {
    first_line [check_case $folder]
} -result [list 1 "fail: [file join $scratch no_arcs signoff report.json] has no arcs section"]

test arcs_at_load-3.3 {a missing report fails} -setup {
    set folder [canned_copy no_report]
    file delete [report_path $folder]
} -body {
    first_line [check_case $folder]
} -result [list 1 "fail: [file join $scratch no_report signoff report.json] is missing; run signoff run signoff/cvg.toml --only liberty,arcs,logic first"]

test arcs_at_load-3.4 {a report without delay or slew items fails} -setup {
    set folder [canned_copy no_items]
    write_report $folder [lrange [report_pairs $folder] 0 1]
} -body {
    first_line [check_case $folder]
} -result [list 1 "fail: [file join $scratch no_items signoff report.json] has no delay or slew items in its arcs section"]

test arcs_at_load-3.5 {a missing deck fails every item of its cell and corner} -setup {
    set folder [canned_copy no_deck]
    file delete [deck_path $folder]
} -body {
    lassign [check_case $folder] code output
    list $code [llength [lines_of $output fail]] [lindex [lines_of $output fail] 0]
} -result [list 1 8 "fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: no arcs deck in [file join $scratch no_deck signoff models cvg_inv_f_1 tt_025C_1v80]"]

test arcs_at_load-3.6 {an item without a matching run fails} -setup {
    set folder [canned_copy no_run]
    write_report $folder [concat [report_pairs $folder] [list \
        cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise \
        "the table gives 26.67 ps at slew 50 ps (a straight ramp), load 5 fF; ngspice 30 ps (-11.1%, allowed 2 ps) from A=1 S=1"]]
} -body {
    lassign [check_case $folder] code output
    list $code [lines_of $output fail] [count_line $output]
} -result {1 {{fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: no run of arcs1-0.sp switches A at a slew of 50 ps with the side inputs steady, "S" true and 5 fF on Y}} {arcs at external load: 8 of 9 items within 5% or 2 ps}}

test arcs_at_load-3.7 {a run without a waveform file fails every item it may serve} -setup {
    set folder [canned_copy no_wrdata]
    set text [read_text [deck_path $folder]]
    write_text [deck_path $folder] [string map {"wrdata arcs1-0.1.txt v(a) v(s) v(y)\n" ""} $text]
} -body {
    lassign [check_case $folder] code output
    list $code [llength [lines_of $output fail]] [lindex [lines_of $output fail] 0] [count_line $output]
} -result {1 4 {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: run 1 of arcs1-0.sp writes no waveform} {arcs at external load: 4 of 8 items within 5% or 2 ps}}

test arcs_at_load-3.8 {a report whose table figure differs from the Liberty is stale} -setup {
    set folder [canned_copy stale]
    set pairs [report_pairs $folder]
    lset pairs 3 [string map {"gives 83.2 ps" "gives 85 ps"} [lindex $pairs 3]]
    write_report $folder $pairs
} -body {
    lassign [check_case $folder] code output
    list $code [lines_of $output fail]
} -result {1 {{fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: stale report: it gives 85 ps, cvg_tt_025C_1v80.lib 83.2 ps}}}

test arcs_at_load-3.9 {a run that two arcs claim fails both} -setup {
    set folder [canned_copy claimed_twice]
    set text [read_text [liberty_path $folder]]
    set arc {            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.005, 0.05");
                    index_2 ("0.005, 0.01");
                    values ("0.0140074, 0.0832018", \
                        "0.0266748, 0.0855793");
                }
            }
}
    write_text [liberty_path $folder] [string map [list "            timing () \{\n" "$arc            timing () \{\n"] $text]
    write_report $folder [concat [report_pairs $folder] [list \
        cvg_inv_f_1/tt_025C_1v80/delay/A-Y/rise \
        "the table gives 83.2 ps at slew 5 ps (a straight ramp), load 10 fF; ngspice 138.6 ps (-40.0%, allowed 6.93 ps) from A=1 S=1"]]
} -body {
    lassign [check_case $folder] code output
    list $code [llength [lines_of $output fail]] [lindex [lines_of $output fail] end]
} -result {1 3 {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y/rise: run 1 of cvg_inv_f_1/tt_025C_1v80/arcs1-0.sp (arcs1-0.1.txt) is matched twice, by cvg_inv_f_1/tt_025C_1v80/delay/A-Y/rise and cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise and cvg_inv_f_1/tt_025C_1v80/slew/A-Y@S/rise}}

test arcs_at_load-3.10 {an output without three_state is not judged} -setup {
    set folder [canned_copy two_state]
    set text [read_text [liberty_path $folder]]
    write_text [liberty_path $folder] [string map [list "three_state : \"A&!S\";\n" ""] $text]
} -body {
    lassign [check_case $folder] code output
    list $code [llength [lines_of $output fail]] [lindex [lines_of $output fail] 0]
} -result {1 8 {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: Y of cvg_inv_f_1 has no three_state, so its tables index the external load and are not judged here}}

test arcs_at_load-3.11 {an ngspice failure fails every item of its deck} -setup {
    set folder [canned_copy ngspice_error]
    set text [read_text [deck_path $folder]]
    write_text [deck_path $folder] [string map {"rout drive y 20k\n" "rout drive y 20k\nxextra drive y nosuch\n"} $text]
} -body {
    lassign [check_case $folder] code output
    list $code [llength [lines_of $output fail]] [lindex [lines_of $output fail] 0]
} -result {1 8 {fail cvg_inv_f_1/tt_025C_1v80/delay/A-Y@S/rise: ngspice reported "Error: unknown subckt: xdut.xextra xdut.drive y nosuch" on arcs1-0.sp}}

test arcs_at_load-3.12 {bad arguments print the usage} -body {
    list [first_line [run_script scripts/arcs_at_load.tcl -out]] \
        [first_line [run_script scripts/arcs_at_load.tcl -deck x]]
} -result [list [list 2 $arcs_at_load::usage] [list 2 $arcs_at_load::usage]]

# Signoff's own run

test arcs_at_load-4.1 {every delay and slew item of signoff's arcs check is within 5% or 2 ps at the external load} -body {
    set out [file join $root build signoff cvg]
    if {![file readable [file join $out report.json]]} {
        error "[file join $out report.json] is missing; run signoff run signoff/cvg.toml --only liberty,arcs,logic first"
    }
    set names {}
    foreach item [dict get [json::json2dict [read_text [file join $out report.json]]] checks arcs items] {
        if {[lindex [split [dict get $item name] /] 2] in {delay slew}} {
            lappend names [dict get $item name]
        }
    }
    puts "  simulating [llength $names] items of build/signoff/cvg, about 10 s"
    lassign [run_script scripts/arcs_at_load.tcl -out $out -lib [file join $root lib] \
        -run [file join $scratch signoff_run]] code output
    set lines [split $output \n]
    foreach line [lrange $lines end-2 end] {
        puts "  $line"
    }
    set passed {}
    foreach line [lines_of $output pass] {
        regexp {^pass (\S+): } $line -> name
        lappend passed $name
    }
    set missing {}
    foreach name $names {
        if {$name ni $passed} {
            lappend missing $name
        }
    }
    list $code [llength $names] $missing \
        [expr {[lindex $lines end] eq "arcs at external load: [llength $names] of [llength $names] items within 5% or 2 ps"}]
} -match glob -result {0 * {} 1}

# signoff's own item names the net index as its load, 6.337 fF external plus Y's
# 2.333 fF at tt, and its deck loads Y with that value
test arcs_at_load-4.2 {signoff simulates the net index of cvg_inv_f_1 as an external load} -body {
    set out [file join $root build signoff cvg]
    set name cvg_inv_f_1/tt_025C_1v80/delay/A-Y@!S/rise
    set text ""
    foreach item [dict get [json::json2dict [read_text [file join $out report.json]]] checks arcs items] {
        if {[dict get $item name] eq $name} {
            set text [dict get $item text]
        }
    }
    if {![regexp {load (\S+) fF} $text -> load]} {
        error "no item $name with a load in [file join $out report.json]"
    }
    set folder [file join $out models cvg_inv_f_1 tt_025C_1v80]
    set decks [glob -nocomplain -directory $folder arcs*.sp]
    set lines {}
    foreach deck $decks {
        lappend lines {*}[regexp -all -inline -line {^alter cload_y = 8\.6\S*$} [read_text $deck]]
    }
    puts "  $name: [string range $text 0 [string first {;} $text]]"
    list $load [lsort -unique $lines]
} -result {8.67 {{alter cload_y = 8.66987e-15}}}

file delete -force $scratch
cleanupTests
