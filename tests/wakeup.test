# Wake-up bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches wakeup.tcl]

set scratch [scratch_folder wakeup]
set fake [file join $cases wakeup fake_inv.spice]
set fake_nand2 [file join $cases wakeup fake_nand2.spice]
set header [file join $cases wakeup header.spice]
set slew_index "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5"
set load_index "0.0025, 0.00316575, 0.00471794, 0.00833687, 0.0167743, 0.0364461, 0.082"

# Write a 7 by 7 table whose first and last rows start with the given values
#
# others maps further {row column} points to their values; every other entry is 0.1.
proc fake_table {name first last {others {}}} {
    global slew_index load_index
    set values [dict merge [dict create {0 0} $first {6 0} $last] $others]
    set rows {}
    for {set row 0} {$row < 7} {incr row} {
        set entries {}
        for {set column 0} {$column < 7} {incr column} {
            lappend entries [expr {[dict exists $values [list $row $column]]
                ? [dict get $values [list $row $column]] : 0.1}]
        }
        lappend rows "\"[join $entries {, }]\""
    }
    return "$name (\"delay_7x7\") { index_1 (\"$slew_index\"); index_2 (\"$load_index\");\
        values ([join $rows {, }]); }"
}

# Hand figures of the stand-in at the bench's other grid points, in ns (see wakeup-6.7)
set good_delays {{4 0} 0.0204 {2 2} 0.0362 {2 4} 0.1207}
set good_slews {{4 0} 0.0347 {2 2} 0.0654 {2 4} 0.2325}

# Write a library of a stand-in with one S enable arc
#
# The stand-in inverter's Y sees 1.5 fF to ground and 0.5 fF to A, and the stand-in
# nand2's 1 fF to ground and 0.5 fF to each of A and B, so each pin is 2 fF and the
# first load point leaves 0.5 fF external.
proc fake_library {name {tables ""} {arc_extra ""} {capacitance 0.002} {cell cvg_inv_f_1}} {
    global scratch
    if {$tables eq ""} {
        set tables "[fake_table cell_fall 0.015 0.0204 $::good_delays]\
            [fake_table fall_transition 0.0347 0.0347 $::good_slews]"
    }
    set when [join [cvg_cell $cell inputs] &]
    set path [file join $scratch $name.lib]
    write_text $path "library (\"fake\") { time_unit : \"1ns\"; cell (\"$cell\") {\
        pin (\"Y\") { direction : \"output\"; capacitance : $capacitance; three_state : \"$when&!S\";\
        timing () { related_pin : \"S\"; timing_type : \"three_state_enable\";\
        timing_sense : \"positive_unate\"; when : \"$when\"; $arc_extra $tables } } } }\n"
    return $path
}

# Run the bench on the stand-in in a fresh folder and return its exit code and output
proc run_fake {library {netlist ""} {cell cvg_inv_f_1}} {
    global scratch fake header env
    if {$netlist eq ""} {
        set netlist $fake
    }
    set folder [file join $scratch run_[file rootname [file tail $library]]]
    file delete -force $folder
    file mkdir $folder
    set settings [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt_025C_1v80]
    dict for {name value} $settings {
        set env($name) $value
    }
    set result [printed [run_script benches/wakeup.tcl $cell $library]]
    foreach name [dict keys $settings] {
        unset env($name)
    }
    return $result
}

# Read one printed figure
proc printed_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# Lateness

test wakeup-1.1 {an entry just within its 5% is not late, one just past it is} -body {
    list [expr {[wakeup::lateness 100e-12 105.2e-12] <= 1}] [expr {[wakeup::lateness 100e-12 105.3e-12] <= 1}]
} -result {1 0}

test wakeup-1.2 {below 40 ps the 2 ps floor sets the allowance} -body {
    list [expr {[wakeup::lateness 10e-12 11.99e-12] <= 1}] [expr {[wakeup::lateness 10e-12 12.01e-12] <= 1}]
} -result {1 0}

test wakeup-1.3 {a table slower than ngspice is early, and negative delays compare by magnitude} -body {
    list [format %.3f [wakeup::lateness 110e-12 100e-12]] [format %.3f [wakeup::lateness -85.67e-12 -59.25e-12]]
} -result {-2.000 8.918}

# Slowest run

# Two runs of one arc, figure and slew point with the given delays, in one group
proc two_runs {first second {group table}} {
    set runs {}
    set figures {}
    foreach delay [list $first $second] label {settled toggled} {
        lappend runs [dict create groups [list $group] arc 0 index 0 column 0 side {A 1} history $label \
            start $label label $label]
        lappend figures [dict create delay $delay slew 30e-12 begin 1.8]
    }
    return [list $runs $figures]
}

set one_arc [list [dict create delay {rows {{0.020}}} slew {rows {{0.030}}}]]

test wakeup-2.1 {the slower of two starts is compared, in both orders} -body {
    set found {}
    foreach pair {{25e-12 20e-12} {20e-12 25e-12}} {
        lassign [two_runs {*}$pair] runs figures
        foreach item [wakeup::compare $one_arc $runs $figures] {
            if {[dict get $item figure] eq "delay"} {
                lappend found [format %.3g [dict get $item ngspice]] [dict get $item label]
            }
        }
    }
    set found
} -result {2.5e-11 settled 2.5e-11 toggled}

test wakeup-2.2 {each figure and grid point is its own item} -body {
    set runs {}
    foreach index {0 6 6} column {0 0 2} label {a b c} {
        lappend runs [dict create groups table arc 0 index $index column $column side {} \
            history settled start settled label $label]
    }
    set figures [list [dict create delay 1e-11 slew 2e-11 begin 1.8] \
        [dict create delay 3e-11 slew 4e-11 begin 1.8] [dict create delay 5e-11 slew 6e-11 begin 1.8]]
    set arcs [list [dict create delay {rows {{0.01} {} {} {} {} {} {0.03 0 0.05}}} \
        slew {rows {{0.02} {} {} {} {} {} {0.04 0 0.06}}}]]
    lmap item [wakeup::compare $arcs $runs $figures] {
        list [dict get $item figure] [dict get $item index] [dict get $item column] \
            [format %.3g [dict get $item table]] [dict get $item label]
    }
} -result {{delay 0 0 1e-11 a} {slew 0 0 2e-11 a} {delay 6 0 3e-11 b} {slew 6 0 4e-11 b} {delay 6 2 5e-11 c} {slew 6 2 6e-11 c}}

test wakeup-2.3 {a start after activity is compared apart from the tables' starts, in both orders} -body {
    set found {}
    foreach pair {{25e-12 20e-12} {20e-12 25e-12}} {
        lassign [two_runs {*}$pair] runs figures
        lassign [two_runs {*}[lreverse $pair] activity] more more_figures
        foreach item [wakeup::compare $one_arc [concat $runs $more] [concat $figures $more_figures]] {
            if {[dict get $item figure] eq "delay"} {
                lappend found [dict get $item group] [dict get $item label]
            }
        }
    }
    set found
} -result {table settled activity toggled table toggled activity settled}

test wakeup-2.4 {a run that two groups share counts in each, and each group keeps its own slowest, in both orders} -body {
    set found {}
    foreach pair {{25e-12 20e-12} {20e-12 25e-12}} {
        lassign [two_runs {*}$pair] runs figures
        lset runs 0 [dict replace [lindex $runs 0] groups {table together}]
        lset runs 1 [dict replace [lindex $runs 1] groups together]
        foreach item [wakeup::compare $one_arc $runs $figures] {
            if {[dict get $item figure] eq "delay"} {
                lappend found [dict get $item group] [dict get $item label]
            }
        }
    }
    set found
} -result {table settled together settled table settled together toggled}

# Measurement files

set measured_path [file join $scratch wakeup_raw.txt]

test wakeup-3.1 {a measurement file reads run by run} -body {
    write_text $measured_path "run 0 1e-10 1.2e-10 1.1e-10 1.3e-10 1.8 0\nrun 1 2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0\n"
    wakeup::measurements $measured_path 2
} -result {{1e-10 1.2e-10 1.1e-10 1.3e-10 1.8 0.0} {2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0.0}}

foreach {number label text pattern} {
    2 {a missing run} "run 0 1e-10 1.2e-10 1.1e-10 1.3e-10 1.8 0\n" {*holds 1 runs, expected 2}
    3 {a failed measure} "run 0 \$&t_in 1.2e-10 1.1e-10 1.3e-10 1.8 0\nrun 1 2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0\n" {*not a number}
    4 {a short line} "run 0 1e-10 1.2e-10 1.1e-10 1.3e-10 1.8\nrun 1 2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0\n" {*line 1 is not a run's measurement*}
    5 {runs out of order} "run 1 1e-10 1.2e-10 1.1e-10 1.3e-10 1.8 0\nrun 0 2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0\n" {*line 1 is run 1, expected run 0}
    6 {a NaN} "run 0 1e-10 nan 1.1e-10 1.3e-10 1.8 0\nrun 1 2e-10 2.5e-10 2.4e-10 2.6e-10 2.1 0\n" {*not a number}
} {
    test wakeup-3.$number "$label fails" -body {
        write_text $measured_path $text
        failure {wakeup::measurements $measured_path 2}
    } -match glob -result $pattern
}

test wakeup-3.7 {a missing measurement file fails} -body {
    failure {wakeup::measurements [file join $scratch none.txt] 1}
} -match glob -result {no measurement file *none.txt}

test wakeup-3.8 {an output just inside 2% of the supply from its rail has settled, one just past has not} -body {
    set run [dict create rail 1.8 label test]
    list [format %.3g [dict get [wakeup::measure $run {1e-10 1.5e-10 1.4e-10 1.6e-10 1.8 0.035} 1.8] delay]] \
        [catch {wakeup::measure $run {1e-10 1.5e-10 1.4e-10 1.6e-10 1.8 0.037} 1.8}]
} -result {5e-11 1}

# Arcs, side states and toggles

source [file join $root cells cells.tcl]

test wakeup-4.2 {the side states of an arc are those its when allows} -body {
    list [wakeup::sides cvg_a21oi_f_1 {pin S edge rise output fall when "(A1&A2)|B1"}] \
        [wakeup::sides cvg_nand2_f_1 {pin A edge fall output rise when "B&!S"}]
} -result {{{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 0} {A1 1 A2 1 B1 1}} {{B 1 S 0}}}

test wakeup-4.3 {a when that lets the output be driven before the edge fails} -body {
    failure {wakeup::sides cvg_nand2_f_1 {pin A edge fall output rise when "B"}}
} -match glob -result {*B=1 S=1: the output goes from 0 to 1, not from Z to 1}

test wakeup-4.4 {a when that no state meets fails} -body {
    failure {wakeup::sides cvg_inv_f_1 {pin S edge rise output fall when "A&!A"}}
} -match glob -result {no state of the other pins of cvg_inv_f_1 meets*}

set no_when [fake_library no_when]
write_text $no_when [string map {{when : "A";} {}} [read_text $no_when]]

foreach {number label library pattern} [list \
    1 {two delay tables} [fake_library two_tables "[fake_table cell_fall 0.01 0.01] [fake_table cell_rise 0.01 0.01] [fake_table fall_transition 0.01 0.01]"] \
        {*has 2 delay tables, expected 1} \
    2 {a missing transition table} [fake_library no_transition [fake_table cell_fall 0.01 0.01]] \
        {*has 0 fall_transition tables} \
    3 {a short row} [fake_library short_row "[fake_table cell_fall 0.01 0.01] [string map {{"0.0347, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1"} {"0.0347, 0.1"}} [fake_table fall_transition 0.0347 0.01]]"] \
        {*a row of 2 values for 7 loads} \
    4 {a garbled entry} [fake_library garbled "[fake_table cell_fall 0.01x 0.01] [fake_table fall_transition 0.01 0.01]"] \
        {*"0.01x" is not a number} \
    5 {a load index no larger than the pin} [fake_library heavy_pin "" "" 0.0025] \
        {*load index 0.0025 pF is no larger than the output's own 0.0025 pF} \
    6 {no when} $no_when {*an enable arc of cvg_inv_f_1 has no when} \
] {
    test wakeup-5.$number "a library with $label fails the bench" -body {
        lassign [run_fake $library] code output
        list $code [string match $pattern $output]
    } -result {1 1}
}

test wakeup-5.11 {enable arcs are read past other timing groups, with the input edge from their sense} -body {
    set combinational "timing () { related_pin : \"A\"; timing_type : \"combinational\";\
        timing_sense : \"negative_unate\"; when : \"S\"; [fake_table cell_fall 0.01 0.01]\
        [fake_table fall_transition 0.01 0.01] }"
    set data_enable "timing () { related_pin : \"A\"; timing_type : \"three_state_enable\";\
        timing_sense : \"negative_unate\"; when : \"!S\"; [fake_table cell_rise 0.02 0.02]\
        [fake_table rise_transition 0.02 0.02] }"
    set path [fake_library mixed]
    write_text $path [string map [list "timing () \{ related_pin : \"S\"" \
        "$combinational $data_enable timing () \{ related_pin : \"S\""] [read_text $path]]
    lassign [wakeup::enable_arcs [lindex [liberty_read::read_cells $path cvg_inv_f_1] 0] cvg_inv_f_1] \
        capacitance arcs
    list $capacitance [lmap arc $arcs {list [dict get $arc pin] [dict get $arc edge] [dict get $arc output] \
        [dict get $arc when] [lindex [dict get $arc delay rows] 0 0]}]
} -result {0.002 {{A fall rise !S 0.02} {S rise fall A 0.015}}}

test wakeup-5.7 {a library without the cell fails the bench} -body {
    set path [file join $scratch other_cell.lib]
    write_text $path [string map {cvg_inv_f_1 cvg_nand2_f_1} [read_text [fake_library other]]]
    run_fake $path
} -match glob -result {1 {*has no cell cvg_inv_f_1}}

test wakeup-5.8 {a missing library fails the bench} -body {
    run_fake [file join $scratch none.lib]
} -match glob -result {1 {*none.lib not found}}

test wakeup-5.9 {a missing netlist fails the bench} -body {
    run_fake [fake_library good] [file join $scratch none.spice]
} -match glob -result {1 {*no netlist *none.spice}}

test wakeup-5.10 {a bench run outside signoff fails} -body {
    printed [run_script benches/wakeup.tcl cvg_inv_f_1 [fake_library good]]
} -match glob -result {1 {*SIGNOFF_DIR does not name the run folder}}

# The stand-in by hand: R C = 10 kohm x 2.5 fF = 25 ps. Settled, Y falls from 1.8 V
# through 0.9 V after 25 ps ln 2 = 17.3 ps. When A returns to 1 with a ramp of
# 0.01 ns / 0.6 = 16.7 ps, the 1 kohm pull-up still holds Y until A reaches 0.9 V, and
# A's 0.5 fF pushes 0.5 fF x 1.8 V / 16.7 ps = 54 uA through it: Y stands
# 54 mV (1 - exp(-8.33 ps / 2.5 ps)) = 52 mV over the rail when the pull-up lets go.
# The rest of A's rise lifts Y by 0.9 V x 0.5 / 2.5 = 0.18 V to 2.032 V, so the delay
# is 25 ps ln(2.032 / 0.9) = 20.4 ps. The slew is 25 ps ln 4 = 34.7 ps from either start.
test wakeup-6.1 {the stand-in's wake-up delay and slew match the hand figures, and the toggled start is the slower} -body {
    lassign [run_fake [fake_library good]] code output
    set found [list $code]
    foreach {figure slew} {delay 0.01 delay 1.5 slew 0.01} {
        if {![regexp -line "^wakeup: table, S to Y fall $figure at slew $slew ns, load index 0.0025 pF: ngspice (\\S+) ps \\((\[^)\]*), Y from (\\S+) V\\)" \
                $output -> value label begin]} {
            error "no $figure item at $slew ns in: $output"
        }
        lappend found [expr {abs($value - ($figure eq "delay" ? 20.4 : 34.7)) < 1.0}] $label \
            [expr {abs($begin - 2.032) < 0.02}]
    }
    lappend found [expr {abs([printed_figure $output late_ratio] - (20.4 - 15) / 2.0) < 0.3}] \
        [expr {abs([printed_figure $output early_ratio] - (34.7 - 34.7) / 2.0) < 0.3}]
} -result {0 1 {A=1, after A toggled} 1 1 {A=1, after A toggled} 1 1 {A=1, after A toggled} 1 1 1}

# Settled by hand at a slew of 0.01 ns and the third load point, 4.718 fF: 2.718 fF
# external, 4.718 fF in all, R C = 47.18 ps and the delay R C ln 2 = 32.7 ps. After the
# toggle Y stands 54 mV (1 - exp(-8.33 ps / 4.718 ps)) = 44.8 mV over the rail when the
# pull-up lets go, and A lifts it by 0.9 V x 0.5 / 4.718 = 0.095 V more, to 1.940 V:
# the delay is 47.18 ps ln(1.940 / 0.9) = 36.2 ps
test wakeup-6.3 {a session at a chosen grid point simulates that load} -body {
    set folder [file join $scratch session]
    file mkdir $folder
    set group [lindex [liberty_read::read_cells [fake_library session] cvg_inv_f_1] 0]
    lassign [wakeup::session cvg_inv_f_1 $group $header $fake 1.8 $folder {0 {{0 2}}}] arcs items
    lmap item $items {
        set history [expr {[dict get $item figure] eq "delay" ? [dict get $item history] : "either"}]
        list [dict get $item figure] [dict get $item index] [dict get $item column] $history \
            [expr {abs([dict get $item ngspice] - \
            ([dict get $item figure] eq "delay" ? 36.2e-12 : 47.18e-12 * log(4))) < 1e-12}]
    }
} -result {{delay 0 2 toggled 1} {slew 0 2 either 1}}

test wakeup-6.4 {a grid point past the table fails} -body {
    set folder [file join $scratch session]
    set group [lindex [liberty_read::read_cells [fake_library session] cvg_inv_f_1] 0]
    failure {wakeup::session cvg_inv_f_1 $group $header $fake 1.8 $folder {0 {{7 0}}}}
} -result {cvg_inv_f_1 from S has no grid point 7, 0}

test wakeup-6.14 {a grid point past the last load fails, and the last load does not} -body {
    set folder [file join $scratch session]
    set group [lindex [liberty_read::read_cells [fake_library session] cvg_inv_f_1] 0]
    lassign [wakeup::enable_arcs $group cvg_inv_f_1] capacitance arcs
    list [failure {wakeup::plan cvg_inv_f_1 $arcs $capacitance 1.8 {0 {{0 7}}}}] \
        [llength [wakeup::plan cvg_inv_f_1 $arcs $capacitance 1.8 {0 {{0 6}}}]]
} -result {{cvg_inv_f_1 from S has no grid point 0, 7} 2}

test wakeup-6.16 {an unknown start fails and names it} -body {
    failure {wakeup::run cvg_inv_f_1 {pin S edge rise output fall} 0 {A 1} recent {} 0 0 1e-11 0.5e-15 1.8 0}
} -result {no start recent}

test wakeup-6.15 {a falling sleep edge, a header cell's, ramps its pin from the supply to 0} -body {
    set arc [dict create pin S_B edge fall output rise]
    set run [wakeup::run cvg_nor2_h_1 $arc 0 {A 0 B 0} settled {} 0 0 1.2e-10 0.5e-15 1.8 0]
    list [lmap value [dict get $run sources S_B] {format %.4g $value}] [dict get $run rail]
} -result {{0 1.8 2e-10 1.8 4e-10 0} 0}

# Each of the 19 runs sets the rail: 5 settled, 6 toggled and 8 after activity. The
# together group shares every run but the toggled start at the last slew and third load.
test wakeup-6.2 {the settled and toggled starts hold Y at its rail until just before their first edge, and the starts after activity do not} -body {
    lassign [run_fake [fake_library good]] code output
    set deck [read_text [file join $scratch run_good wakeup.sp]]
    list $code [regexp -all -line {^alter @vcontrol\[pwl\] = \[ 0 1 1.5e-10 1 1.6e-10 0 1 0 \]$} $deck] \
        [regexp -all -line {^alter @vcontrol\[pwl\] = \[ 0 1 2.5e-10 1 2.6e-10 0 1 0 \]$} $deck] \
        [regexp -all -line {^alter @vcontrol\[pwl\] = \[ 0 0 1 0 \]$} $deck] \
        [regexp -all -line {^alter vrail = 1.8$} $deck]
} -result {0 5 6 8 19}

test wakeup-6.5 {a toggled run holds Y until 0.25 ns, steps A to 0 and back once, 0.55 ns driven, and wakes as the return ends} -body {
    set arc [dict create pin S edge rise output fall]
    set run [wakeup::run cvg_inv_f_1 $arc 0 {A 1} toggled A 0 0 1e-11 0.5e-15 1.8 20e-12]
    list [lmap value [dict get $run sources A] {format %.4g $value}] \
        [lmap value [dict get $run sources S] {format %.4g $value}] \
        [lmap value [dict get $run hold] {format %.4g $value}] [format %.4g [dict get $run begin]] \
        [dict get $run rail]
} -result {{0 1.8 3e-10 1.8 3.2e-10 0 8.5e-10 0 8.7e-10 1.8} {0 0 8.7e-10 0 8.867e-10 1.8} {0 1 2.5e-10 1 2.6e-10 0} 8.7e-10 1.8}

# By hand at the third slew, as in wakeup-6.1 and 6.3. At the third load point, 4.718 fF
# in all, the toggled delay is 47.18 ps ln(1.940 / 0.9) = 36.2 ps and the slew
# 47.18 ps ln 4 = 65.4 ps. At the fifth, 16.774 fF in all, R C = 167.74 ps: Y stands
# 54 mV (1 - exp(-8.33 ps / 16.774 ps)) = 21.1 mV over the rail when the pull-up lets
# go, A lifts it by 0.9 V x 0.5 / 16.774 = 0.027 V more, to 1.848 V, the delay is
# 167.74 ps ln(1.848 / 0.9) = 120.7 ps and the slew 167.74 ps ln 4 = 232.5 ps. At the
# fifth slew and first load the delay is 20.4 ps, as at the first slew, because the
# stand-in switches at the input's 50%. Its switch closes at the first time step past
# that point, so on a slow input its delay can lie up to one 2 ps step over the hand
# figure.
test wakeup-6.7 {the bench's other grid points match the hand figures} -body {
    lassign [run_fake [fake_library good]] code output
    set found [list $code]
    foreach {figure slew load hand} {delay 0.282311 0.0025 20.4 delay 0.0531329 0.00471794 36.2
            slew 0.0531329 0.00471794 65.4 delay 0.0531329 0.0167743 120.7
            slew 0.0531329 0.0167743 232.5} {
        set pattern "^wakeup: table, S to Y fall $figure at slew $slew ns, load index $load pF: ngspice (\\S+) ps"
        set values [regexp -all -inline -line $pattern $output]
        if {[llength $values] == 0} {
            error "no $figure item at $slew ns, load $load in: $output"
        }
        lappend found [expr {abs([lindex $values 1] - $hand) < 0.01 * $hand + 1.5}]
    }
    set found
} -result {0 1 1 1 1 1}

# Eight returns: A falls at 0.3 ns and every 2.55 ns after, each time rising 0.55 ns
# later; the last rise starts at 0.3 + 7 x 2.55 + 0.55 = 18.7 ns and S 0.3 ns after it
test wakeup-6.8 {a run after activity steps A to 0 and back eight times, 2 ns floating, and wakes 0.3 ns after the last return} -body {
    set arc [dict create pin S edge rise output fall]
    set run [wakeup::run cvg_inv_f_1 $arc 0 {A 1} activity A 0 0 1e-11 0.5e-15 1.8 20e-12]
    set points [dict get $run sources A]
    list [llength $points] [lmap value [lrange $points 0 9] {format %.4g $value}] \
        [lmap value [lrange $points end-3 end] {format %.4g $value}] \
        [lmap value [dict get $run sources S] {format %.4g $value}] [dict get $run hold] \
        [dict get $run history] [dict get $run label]
} -result {66 {0 1.8 3e-10 1.8 3.2e-10 0 8.5e-10 0 8.7e-10 1.8} {1.87e-08 0 1.872e-08 1.8} {0 0 1.9e-08 0 1.902e-08 1.8} {0 0} activity {A=1, after 8 returns of A, 20 ps ramps}}

test wakeup-6.9 {the bench runs each sleep-pin start after activity with 50 ps ramps and with ramps at the first slew, at its four grid points} -body {
    lassign [run_fake [fake_library good]] code output
    set deck [read_text [file join $scratch run_good wakeup.sp]]
    set labels {}
    foreach {line ramp} [regexp -all -inline -line {^\* run \d+: S rise, A=1, after 8 returns of A, (\S+) ps ramps$} $deck] {
        lappend labels $ramp
    }
    set found {}
    foreach {line slew load} [regexp -all -inline -line {^wakeup: activity, S to Y fall delay at slew (\S+) ns, load index (\S+) pF: ngspice \S+ ps \(A=1, after 8 returns} $output] {
        lappend found $slew $load
    }
    list $code [lsort -unique $labels] [llength $labels] $found
} -result {0 {16.7 50} 8 {0.01 0.0025 0.282311 0.0025 1.5 0.0025 1.5 0.00471794}}

# After activity the slower start is the one with ramps at the first slew, and Y stands
# at 2.032 V, as after the toggled start of wakeup-6.1: the delay at the first slew is
# 20.4 ps against the table's 15 ps, (20.4 - 15) / 2 of the allowance late.
test wakeup-6.10 {the stand-in's delay after activity matches the hand figure, and activity_ratio is its lateness} -body {
    lassign [run_fake [fake_library good]] code output
    if {![regexp -line {^wakeup: activity, S to Y fall delay at slew 0.01 ns, load index 0.0025 pF: ngspice (\S+) ps \(A=1, after 8 returns of A, \S+ ps ramps, Y from (\S+) V\)} \
            $output -> value begin]} {
        error "no delay item after activity in: $output"
    }
    list $code [expr {abs($value - 20.4) < 1.0}] [expr {abs($begin - 2.032) < 0.02}] \
        [expr {abs([printed_figure $output activity_ratio] - (20.4 - 15) / 2.0) < 0.3}]
} -result {0 1 1 1}

test wakeup-6.11 {a library whose sleep pin has no enable arc fails the bench} -body {
    set path [fake_library data_only "[fake_table cell_rise 0.02 0.02] [fake_table rise_transition 0.02 0.02]"]
    write_text $path [string map {{related_pin : "S"; timing_type : "three_state_enable"; timing_sense : "positive_unate"; when : "A";} {related_pin : "A"; timing_type : "three_state_enable"; timing_sense : "negative_unate"; when : "!S";}} [read_text $path]]
    run_fake $path
} -match glob -result {1 {*cvg_inv_f_1 has no enable arc from its sleep pin S}}

test wakeup-6.12 {a start after activity on a data pin's arc fails} -body {
    failure {wakeup::plan cvg_inv_f_1 [list [dict create pin A edge fall output rise when "!S" \
        delay {slews {0.01} loads {0.005} rows {{0.02}}}]] 0.002 1.8 {} {0 {{0 0}}}}
} -result {cvg_inv_f_1 from A: only the sleep pin's arcs start after activity}

# The slowest input ramp, 1.5 ns / 0.6 = 2.5 ns, crosses 50% 1.25 ns after it starts
test wakeup-6.13 {each run's measured times run from the start of its sleep edge, after a 19 ns start too} -body {
    lassign [run_fake [fake_library good]] code output
    set inside 0
    set count 0
    foreach line [split [string trim [read_text [file join $scratch run_good wakeup_raw.txt]]] \n] {
        lassign $line word number input middle
        incr count
        if {$input > 0 && $input <= 1.26e-9 && $middle > $input && $middle < $input + 1e-9} {
            incr inside
        }
    }
    list $code $count $inside
} -result {0 19 19}

# Starts with the inputs together

# An S arc of a 7 by 7 table, as enable_arcs reads it
proc sleep_arc {} {
    set index {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    return [dict create pin S edge rise output fall when "A&B" \
        delay [dict create slews $index loads {0.0025 0.003 0.0047 0.008 0.017 0.036 0.082} rows {}]]
}

# At one grid point the tables' group takes the settled start and the toggled starts
# of A, of B, and of A and B together, and the activity group both ramps after A and
# after B: 8 runs. The together group shares the three toggled starts and the 50 ps
# starts after activity of A and of B, and adds A and B together after activity.
test wakeup-7.1 {the together group steps every set of inputs that leads to a driven state, and shares the runs it has in common} -body {
    set runs [wakeup::plan cvg_nand2_f_1 [list [sleep_arc]] 0.002 1.8 {0 {{0 0}}} {0 {{0 0}}} {0 {{0 0}}}]
    lmap run $runs {list [dict get $run start] [dict get $run groups]}
} -result {{settled table} {{after A toggled} {table together}} {{after B toggled} {table together}} {{after A and B toggled} {table together}} {{after 8 returns of A, 50 ps ramps} {activity together}} {{after 8 returns of A, 16.7 ps ramps} activity} {{after 8 returns of B, 50 ps ramps} {activity together}} {{after 8 returns of B, 16.7 ps ramps} activity} {{after 8 returns of A and B, 50 ps ramps} together}}

test wakeup-7.2 {inputs that step together move on the same edges} -body {
    set run [wakeup::run cvg_nand2_f_1 [sleep_arc] 0 {A 1 B 1} toggled {A B} 0 0 1e-11 0.5e-15 1.8 20e-12]
    list [expr {[dict get $run sources A] eq [dict get $run sources B]}] \
        [lmap value [dict get $run sources B] {format %.4g $value}] [dict get $run label]
} -result {1 {0 1.8 3e-10 1.8 3.2e-10 0 8.5e-10 0 8.7e-10 1.8} {A=1 B=1, after A and B toggled}}

test wakeup-7.3 {three inputs together are named in a list} -body {
    set arc [dict create pin S edge rise output fall when "(A1&A2)|B1" \
        delay [dict create slews {0.01} loads {0.005} rows {}]]
    lmap start [wakeup::starts cvg_a21oi_f_1 $arc together] {
        lassign $start side history toggled
        if {$side ne {A1 1 A2 1 B1 1} || $history ne "toggled"} {
            continue
        }
        arcs::pins_text $toggled
    }
} -result {{A1 and B1} {A2 and B1} {A1, A2 and B1}}

test wakeup-7.4 {an unknown group fails and names it} -body {
    failure {wakeup::starts cvg_nand2_f_1 [sleep_arc] nearest}
} -result {no group nearest}

test wakeup-7.5 {a data pin's arc takes no start with the inputs together} -body {
    failure {wakeup::plan cvg_nand2_f_1 [list [dict create pin A edge fall output rise when "B&!S" \
        delay {slews {0.01} loads {0.005} rows {{0.02}}}]] 0.002 1.8 {} {} {0 {{0 0}}}}
} -result {cvg_nand2_f_1 from A: only the sleep pin's arcs start after activity}

test wakeup-7.7 {a data pin's arc takes only the settled start in the tables' group} -body {
    set runs [wakeup::plan cvg_nand2_f_1 [list [dict create pin A edge fall output rise when "B&!S" \
        delay {slews {0.01} loads {0.005} rows {{0.02}}}]] 0.002 1.8 {0 {{0 0}}}]
    lmap run $runs {list [dict get $run label] [dict get $run groups]}
} -result {{{B=1 S=0, settled} table}}

# The stand-in nand2 by hand, as the inverter in wakeup-6.1: R C = 25 ps. A or B alone
# lifts Y to 2.032 V and wakes in 20.4 ps. When A and B return together with ramps of
# 16.7 ps, they push 108 uA through the 1 kohm pull-up, and Y stands
# 108 mV (1 - exp(-8.33 ps / 2.5 ps)) = 104 mV over the rail when it lets go; the rest
# of their rise lifts Y by 0.9 V x 1 fF / 2.5 fF = 0.36 V, to 2.264 V, and the delay is
# 25 ps ln(2.264 / 0.9) = 23.1 ps. After eight returns with 50 ps ramps Y stands at
# 1.8 V + 36 mV + 0.36 V = 2.196 V, and the delay is 22.3 ps, so the toggled start is
# the slower. The tables' group and the together group both take A and B together,
# and the table's 15 ps makes late_ratio and together_ratio (23.1 - 15) / 2; the
# activity group, which steps A or B alone, makes activity_ratio (20.4 - 15) / 2.
test wakeup-7.6 {the stand-in nand2 wakes later after A and B return together, and the tables' group and together_ratio take that start} -body {
    lassign [run_fake [fake_library nand2 "" "" 0.002 cvg_nand2_f_1] $fake_nand2 cvg_nand2_f_1] code output
    set found [list $code]
    foreach {group hand level} {table 23.1 2.264 together 23.1 2.264 activity 20.4 2.032} {
        if {![regexp -line "^wakeup: $group, S to Y fall delay at slew 0.01 ns, load index 0.0025 pF: ngspice (\\S+) ps \\((\[^)\]*), Y from (\\S+) V\\)" \
                $output -> value label begin]} {
            error "no $group delay item at 0.01 ns in: $output"
        }
        lappend found [expr {abs($value - $hand) < 0.5}] [regsub {of [AB],} $label {of A or B,}] \
            [expr {abs($begin - $level) < 0.02}]
    }
    foreach {figure hand} {late_ratio 23.1 together_ratio 23.1 activity_ratio 20.4} {
        lappend found [expr {abs([printed_figure $output $figure] - ($hand - 15) / 2.0) < 0.3}]
    }
    set found
} -result {0 1 {A=1 B=1, after A and B toggled} 1 1 {A=1 B=1, after A and B toggled} 1 1 {A=1 B=1, after 8 returns of A or B, 16.7 ps ramps} 1 1 1 1}

# A table on time at the first and last slews, 23 ps, and late only at the fifth slew,
# which the together group does not run: late_ratio is about (23.1 - 15) / 2, and
# together_ratio no more than (23.1 - 23) / 2 at its own three points
test wakeup-7.8 {the together group runs at its three grid points and together_ratio takes only its own items} -body {
    set library [fake_library nand2_points "[fake_table cell_fall 0.023 0.023 {{4 0} 0.015}]\
        [fake_table fall_transition 0.0347 0.0347 $::good_slews]" "" 0.002 cvg_nand2_f_1]
    lassign [run_fake $library $fake_nand2 cvg_nand2_f_1] code output
    set points {}
    foreach {line slew load} [regexp -all -inline -line {^wakeup: together, S to Y fall delay at slew (\S+) ns, load index (\S+) pF} $output] {
        lappend points $slew $load
    }
    list $code $points [expr {[printed_figure $output late_ratio] > 3}] \
        [expr {[printed_figure $output together_ratio] < 0.3}]
} -result {0 {0.01 0.0025 1.5 0.0025 1.5 0.00471794} 1 1}

test wakeup-6.6 {the deck runs ngspice on one thread} -body {
    lassign [run_fake [fake_library good]] code output
    set deck [read_text [file join $scratch run_good wakeup.sp]]
    list $code [regexp -all -line {^set num_threads=1$} $deck]
} -result {0 1}

file delete -force $scratch
cleanupTests
