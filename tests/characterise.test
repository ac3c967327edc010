# Characteriser tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char characterise.tcl]
characterise::load_cells

set folder [file join $cases char]
set output [scratch_folder characterise]
set corner tt_025C_1v80

# Number of the one arc of a type and pin, as the characteriser counts them
proc arc_number {cell type pin} {
    set number 0
    foreach arc [arcs::find $cell] {
        incr number
        if {[dict get $arc type] eq $type && [dict get $arc pin] eq $pin} {
            return $number
        }
    }
    error "$cell has no $type arc from $pin"
}

# Build the measured list of a cell with the same figures everywhere
#
# changes maps {arc output side slew load} to figures that replace the defaults in
# every history, and {arc output side slew load history} in that history alone.
proc fake_measured {cell {changes {}}} {
    set measured {}
    set number 0
    foreach arc [arcs::find $cell] {
        incr number
        set type [dict get $arc type]
        set columns [expr {$type eq "three_state_disable" ? 1 : 7}]
        foreach transition [dict get $arc transitions] {
            lassign $transition edge direction sides
            for {set side 1} {$side <= [llength $sides]} {incr side} {
                set starts [characterise::starts $cell $type [dict get $arc pin] \
                    [lindex $sides [expr {$side - 1}]]]
                for {set slew 0} {$slew < 7} {incr slew} {
                    for {set load 0} {$load < $columns} {incr load} {
                        foreach start $starts {
                            lassign $start history toggled
                            set run [dict create kind $type arc $number pin [dict get $arc pin] \
                                edge $edge output $direction side $side history $history \
                                slew_index $slew load_index $load]
                            set figures [dict create delay_s 1e-10 slew_s 5e-11]
                            if {$type ne "three_state_disable"} {
                                dict set figures energy_j 1e-14
                            }
                            set key [list $number $direction $side $slew $load]
                            foreach key [list $key [concat $key $history] \
                                    [concat $key $history [list $toggled]]] {
                                if {[dict exists $changes $key]} {
                                    set figures [dict merge $figures [dict get $changes $key]]
                                }
                            }
                            lappend measured $run $figures
                        }
                    }
                }
            }
        }
    }

    # Add leakage and capacitance runs
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    foreach state [arcs::states $pins] {
        lappend measured [dict create kind leakage state $state] [dict create leakage_w 1e-12]
    }
    foreach pin $pins {
        foreach edge {rise fall} {
            lappend measured [dict create kind capacitance pin $pin edge $edge] \
                [dict create capacitance_f 2e-15]
        }
    }
    lappend measured [dict create kind output_capacitance] [dict create rise_f 1e-15 fall_f 3e-15]
    return $measured
}

# Drop the runs of one arc, direction and grid point, optionally of one side state
# and history
proc drop {measured arc direction slew load {side *} {history *}} {
    set kept {}
    foreach {run figures} $measured {
        if {[dict exists $run arc] && [dict get $run arc] == $arc \
                && [dict get $run output] eq $direction && [dict get $run slew_index] == $slew \
                && [dict get $run load_index] == $load && [string match $side [dict get $run side]]
                && [string match $history [dict get $run history]]} {
            continue
        }
        lappend kept $run $figures
    }
    return $kept
}

# Table of one arc from a summary
proc table {result arc direction figure} {
    return [dict get [lindex [dict get $result arcs] [expr {$arc - 1}]] tables $direction $figure]
}

# Format numbers for comparison
proc rounded {values} {
    return [lmap value $values {format %.4g $value}]
}

set a21oi cvg_a21oi_f_1
set b1 [arc_number $a21oi combinational B1]
set b1_disable [arc_number $a21oi three_state_disable B1]

test characterise-1.1 {greatest takes the greater in both orders} -body {
    list [characterise::greatest {1e-10 9e-11}] [characterise::greatest {9e-11 1e-10}] \
        [characterise::greatest {-2e-12 -3e-12}] [characterise::greatest {-3e-12 -2e-12}]
} -result {1e-10 1e-10 -2e-12 -2e-12}

test characterise-1.2 {mean and greatest of nothing fail} -body {
    list [catch {characterise::greatest {}}] [catch {characterise::mean {}}]
} -result {1 1}

test characterise-1.3 {mean} -body {
    characterise::mean {1e-14 2e-14 6e-14}
} -result 3e-14

# Put the slowest side state first, second and last
foreach {number delays} {1 {3 1 2} 2 {1 3 2} 3 {1 2 3}} {
    test characterise-2.$number "the slowest of three side states fills the table ($delays)" -body {
        set changes {}
        foreach side {1 2 3} delay $delays {
            dict set changes [list $b1 fall $side 3 4] delay_s ${delay}e-10
        }
        set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
        rounded [lindex [table $result $b1 fall delay_s] 3 4]
    } -result 3e-10
}

test characterise-2.4 {delay and slew take their own slowest side state} -body {
    set changes {}
    foreach side {1 2 3} delay {3 1 2} slew {1 2 4} {
        dict set changes [list $b1 rise $side 6 0] [dict create delay_s ${delay}e-10 slew_s ${slew}e-11]
    }
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    rounded [list [lindex [table $result $b1 rise delay_s] 6 0] [lindex [table $result $b1 rise slew_s] 6 0]]
} -result {3e-10 4e-11}

test characterise-2.5 {energy is the mean over the side states} -body {
    set changes {}
    foreach side {1 2 3} energy {1 2 6} {
        dict set changes [list $b1 fall $side 3 4] energy_j ${energy}e-14
    }
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    rounded [lindex [table $result $b1 fall energy_j] 3 4]
} -result 3e-14

test characterise-2.6 {rows are slews and columns loads} -body {
    set changes [dict create [list $b1 fall 1 3 4] {delay_s 3e-10}]
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    set rows [table $result $b1 fall delay_s]
    rounded [list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 3 4] [lindex $rows 4 3] \
        [lindex $rows 3 3]]
} -result {7 7 3e-10 1e-10 1e-10}

test characterise-2.7 {a disable arc fills every load from its one run} -body {
    set changes {}
    foreach side {1 2 3} delay {1 3 2} {
        dict set changes [list $b1_disable fall $side 2 0] delay_s ${delay}e-10
    }
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    set tables [dict get [lindex [dict get $result arcs] [expr {$b1_disable - 1}]] tables]
    list [dict keys $tables] [dict keys [dict get $tables fall]] \
        [rounded [lindex [table $result $b1_disable fall delay_s] 2]]
} -result {fall {delay_s slew_s} {3e-10 3e-10 3e-10 3e-10 3e-10 3e-10 3e-10}}

test characterise-2.8 {a missing grid point fails and names it} -body {
    set measured [drop [fake_measured $a21oi] $b1 fall 5 6]
    characterise::summarise $a21oi $corner $measured
} -returnCodes error -match glob -result {*cvg_a21oi_f_1*combinational B1 fall, slew 5, load 6*}

test characterise-2.9 {a missing side state fails and names the grid point} -body {
    set measured [drop [fake_measured $a21oi] $b1 fall 5 6 2]
    characterise::summarise $a21oi $corner $measured
} -returnCodes error -match glob -result {*cvg_a21oi_f_1*combinational B1*slew 5*load 6*}

test characterise-2.11 {delay and slew take the slower history, in both orders} -body {
    set changes {}
    dict set changes [list $b1 rise 2 6 0 settled] {delay_s 3e-10 slew_s 2e-11}
    dict set changes [list $b1 rise 2 6 0 recent] {delay_s 2e-10 slew_s 4e-11}
    dict set changes [list $b1 fall 2 6 0 settled] {delay_s 2e-10 slew_s 4e-11}
    dict set changes [list $b1 fall 2 6 0 recent] {delay_s 3e-10 slew_s 2e-11}
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    rounded [list [lindex [table $result $b1 rise delay_s] 6 0] [lindex [table $result $b1 rise slew_s] 6 0] \
        [lindex [table $result $b1 fall delay_s] 6 0] [lindex [table $result $b1 fall slew_s] 6 0]]
} -result {3e-10 5e-11 3e-10 5e-11}

test characterise-2.12 {energy leaves out the runs after an edge the other way} -body {
    set changes [dict create [list $b1 fall 1 3 4 recent] {energy_j 9e-14}]
    set result [characterise::summarise $a21oi $corner [fake_measured $a21oi $changes]]
    rounded [lindex [table $result $b1 fall energy_j] 3 4]
} -result 1e-14

test characterise-2.13 {a missing run after an edge the other way fails and names it} -body {
    set measured [drop [fake_measured $a21oi] $b1 fall 5 6 2 recent]
    characterise::summarise $a21oi $corner $measured
} -returnCodes error -match glob -result {*cvg_a21oi_f_1*2 of 3 recent runs for arc combinational B1 fall, slew 5, load 6}

test characterise-2.14 {a run too many fails} -body {
    set measured [fake_measured $a21oi]
    foreach {run figures} $measured {
        if {[dict exists $run arc] && [dict get $run arc] == $b1 && [dict get $run output] eq "fall"
                && [dict get $run slew_index] == 5 && [dict get $run load_index] == 6} {
            lappend measured [dict replace $run history sideways] $figures
            break
        }
    }
    characterise::summarise $a21oi $corner $measured
} -returnCodes error -match glob -result {*cvg_a21oi_f_1*7 runs, not 6,*combinational B1 fall, slew 5, load 6*}

test characterise-2.10 {a grid point without energy fails and names it} -body {
    set measured {}
    foreach {run figures} [fake_measured $a21oi] {
        if {[dict exists $run arc] && [dict get $run arc] == $b1 && [dict get $run output] eq "fall"
                && [dict get $run slew_index] == 5 && [dict get $run load_index] == 6} {
            set figures [dict remove $figures energy_j]
        }
        lappend measured $run $figures
    }
    characterise::summarise $a21oi $corner $measured
} -returnCodes error -match glob -result {*cvg_a21oi_f_1*combinational B1*slew 5*load 6*}

set nand2 cvg_nand2_f_1
set nand2_sleep [arc_number $nand2 three_state_enable S]
set nand2_data [arc_number $nand2 three_state_enable A]

test characterise-2.15 {a sleep pin's enable arc starts settled and after the toggle to each driven state, a data pin's settled only} -body {
    list [characterise::starts $nand2 three_state_enable S {A 1 B 1}] \
        [characterise::starts $nand2 three_state_enable A {B 1 S 0}] \
        [characterise::starts $nand2 combinational A {B 1 S 1}] \
        [characterise::starts $nand2 three_state_disable S {A 1 B 1}]
} -result {{{settled {}} {toggled A} {toggled B} {toggled {A B}}} {{settled {}}} {{settled {}} {recent {}}} {{settled {}}}}

test characterise-2.17 {an enable delay takes the slower of the settled and toggled starts, in both orders} -body {
    set found {}
    foreach {settled toggled} {3e-10 2e-10 2e-10 3e-10} {
        set changes {}
        dict set changes [list $nand2_sleep fall 1 6 0 settled] [dict create delay_s $settled slew_s 4e-11]
        dict set changes [list $nand2_sleep fall 1 6 0 toggled] [dict create delay_s $toggled slew_s 6e-11]
        set result [characterise::summarise $nand2 $corner [fake_measured $nand2 $changes]]
        lappend found {*}[rounded [list [lindex [table $result $nand2_sleep fall delay_s] 6 0] \
            [lindex [table $result $nand2_sleep fall slew_s] 6 0]]]
    }
    set found
} -result {3e-10 6e-11 3e-10 6e-11}

test characterise-2.18 {enable energy leaves out the toggled starts} -body {
    set changes [dict create [list $nand2_sleep fall 1 2 3 toggled] {energy_j 9e-14}]
    set result [characterise::summarise $nand2 $corner [fake_measured $nand2 $changes]]
    rounded [lindex [table $result $nand2_sleep fall energy_j] 2 3]
} -result 1e-14

test characterise-2.19 {a missing toggled run fails and names it} -body {
    set measured {}
    set dropped 0
    foreach {run figures} [fake_measured $nand2] {
        if {!$dropped && [dict get $run kind] eq "three_state_enable" && [dict get $run history] eq "toggled"
                && [dict get $run slew_index] == 4 && [dict get $run load_index] == 2} {
            set dropped 1
            continue
        }
        lappend measured $run $figures
    }
    characterise::summarise $nand2 $corner $measured
} -returnCodes error -match glob -result {*cvg_nand2_f_1*2 of 3 toggled runs for arc three_state_enable S fall, slew 4, load 2}

test characterise-2.20 {an enable delay takes the slowest of the toggled starts, in both orders} -body {
    set found {}
    foreach {one both one_slew both_slew} {3e-10 2e-10 7e-11 8e-11 2e-10 3e-10 8e-11 7e-11} {
        set changes {}
        dict set changes [list $nand2_sleep fall 1 0 0 toggled A] [dict create delay_s $one slew_s $one_slew]
        dict set changes [list $nand2_sleep fall 1 0 0 toggled {A B}] [dict create delay_s $both slew_s $both_slew]
        set result [characterise::summarise $nand2 $corner [fake_measured $nand2 $changes]]
        lappend found {*}[rounded [list [lindex [table $result $nand2_sleep fall delay_s] 0 0] \
            [lindex [table $result $nand2_sleep fall slew_s] 0 0]]]
    }
    set found
} -result {3e-10 8e-11 3e-10 8e-11}

test characterise-2.21 {a toggled run with two pins steps them together and names them} -body {
    set run [characterise::arc_run $nand2 1.8 [dict create arc $nand2_sleep type three_state_enable \
        pin S edge rise output fall side {A 1 B 1} side_number 1 history toggled toggled {A B} \
        slew 0.01 slew_index 0 load 0.0005 load_index 0]]
    list [expr {[dict get $run sources A] eq [dict get $run sources B]}] [dict get $run sources B] \
        [string match "*, after A and B toggled while asleep" [dict get $run label]]
} -result {1 {0 1.8 3e-10 1.8 3.16667e-10 0.0 8.5e-10 0.0 8.66667e-10 1.8 1 1.8} 1}

# Runs of cvg_inv_f_1 and hand-made run files
set inverter cvg_inv_f_1
set plan [characterise::plan $inverter $corner]
set good_run [file join $folder run_inv_a_rise.txt]

# Find a planned run of a pin at one grid point
proc planned {type pin edge slew load} {
    global plan
    foreach run $plan {
        if {[dict get $run kind] eq $type && [dict get $run pin] eq $pin \
                && [dict get $run edge] eq $edge && [dict get $run slew_index] == $slew \
                && [dict get $run load_index] == $load} {
            return $run
        }
    }
    error "no planned $type run of $pin $edge at slew $slew, load $load"
}

# Write a copy of the good run file with some rows changed
#
# Each change is {row column value}, counting the header as row 0; an empty value
# removes the word.
proc run_variant {name changes} {
    global good_run output
    set rows {}
    foreach line [split [string trim [read_text $good_run]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    foreach change $changes {
        lassign $change row column value
        if {$value eq ""} {
            lset rows $row [lreplace [lindex $rows $row] $column $column]
        } else {
            lset rows $row $column $value
        }
    }
    file mkdir [file join $output $name]
    set path [file join $output $name run0.txt]
    write_text $path "[join [lmap row $rows {join $row "  "}] \n]\n"
    return $path
}

set fast [planned combinational A rise 0 0]
set middle [planned combinational A rise 3 4]

test characterise-3.1 {the inverter plan covers every arc and grid point} -body {
    set count [dict create]
    foreach run $plan {
        set key [dict get $run kind]
        if {[dict exists $run history]} {
            lappend key [dict get $run history]
        }
        dict incr count $key
    }
    list [dict get $count {combinational settled}] [dict get $count {combinational recent}] \
        [dict get $count {three_state_enable settled}] [dict get $count {three_state_enable toggled}] \
        [dict get $count {three_state_disable settled}] [dict get $count leakage] [dict size $count]
} -result {98 98 98 49 14 4 8}

test characterise-3.5 {a run after an edge the other way steps the pin first, 2.4 ns and the settling of its load earlier} -body {
    foreach run $plan {
        if {[dict get $run kind] eq "combinational" && [dict get $run history] eq "recent"
                && [dict get $run edge] eq "rise" && [dict get $run slew_index] == 3
                && [dict get $run load_index] == 4} {
            break
        }
    }
    set settled [planned combinational A rise 3 4]
    list [dict get $run sources A] [format %.6g [dict get $run start]] \
        [format %.6g [expr {[dict get $run stop] - [dict get $run start]}]] \
        [format %.6g [expr {[dict get $settled stop] - [dict get $settled start]}]] \
        [format %.6g [dict get $run save_from]] [dict get $settled save_from] \
        [string match "*, after an edge the other way" [dict get $run label]]
} -result {{0 1.8 1e-10 1.8 1.88555e-10 0 4.06598e-09 0 4.27011e-09 1.8 1 1.8} 4.06598e-09 2.68155e-09 2.68155e-09 3.96598e-09 0 1}

test characterise-3.6 {the deck keeps a run's waveform from its save time} -body {
    set runs [list [planned combinational A rise 3 4]]
    foreach run $plan {
        if {[dict get $run kind] eq "combinational" && [dict get $run history] eq "recent"} {
            lappend runs $run
            break
        }
    }
    set text [characterise::deck $inverter $corner [file join $root build extracted cvg_inv_f_1.spice] \
        $runs $output]
    regexp -all -inline -line {^tran .*$} $text
} -result {{tran 4e-12 2.78155e-09 0 4e-12} {tran 1.06667e-12 3.70522e-09 2.53855e-09 1.06667e-12}}

# Find a planned enable run of a pin and start at one grid point
proc planned_enable {pin history slew load} {
    global plan
    foreach run $plan {
        if {[dict get $run kind] eq "three_state_enable" && [dict get $run pin] eq $pin \
                && [dict get $run history] eq $history && [dict get $run slew_index] == $slew \
                && [dict get $run load_index] == $load} {
            return $run
        }
    }
    error "no planned $history enable run of $pin at slew $slew, load $load"
}

test characterise-3.7 {a settled enable run holds Y at the other rail from the operating point until 80 ps} -body {
    set run [planned_enable S settled 0 0]
    list [dict get $run pull1] [dict get $run pull0] [dict get $run start] [dict get $run save_from]
} -result {{0 1e-3 5e-11 1e-3 8e-11 0 1 0} {0 0 1 0} 0.1e-9 0}

# A toggled run's data ramps take the first slew, 0.01 ns, over 0.6: 16.6667 ps. A falls
# at 0.3 ns and rises after 0.5 ns plus 0.1 ns a femtofarad of the 0.5 fF load, at 0.85 ns,
# and S starts as that ramp ends, at 0.866667 ns.
test characterise-3.8 {a toggled enable run holds Y at the other rail from the operating point, steps A once while asleep and wakes as its return ends} -body {
    set run [planned_enable S toggled 0 0]
    list [dict get $run sources A] [dict get $run sources S] [dict get $run pull1] [dict get $run pull0] \
        [format %.6g [dict get $run save_from]] [string match "*, after A toggled while asleep" [dict get $run label]]
} -result {{0 1.8 3e-10 1.8 3.16667e-10 0.0 8.5e-10 0.0 8.66667e-10 1.8 1 1.8} {0 0 8.66667e-10 0 8.83333e-10 1.8 1 1.8} {0 1e-3 5e-11 1e-3 8e-11 0 1 0} {0 0 1 0} 7.66667e-10 1}

test characterise-3.9 {the driven state of a toggled run lasts as long as its load needs to settle} -body {
    set light [planned_enable S toggled 0 0]
    set heavy [planned_enable S toggled 0 6]
    format %.6g [expr {[dict get $heavy start] - [dict get $light start]}]
} -result 7.95e-09

test characterise-3.10 {a toggled run's data ramps take the first slew of the index at every slew} -body {
    set first_slew [planned_enable S toggled 0 0]
    set last_slew [planned_enable S toggled 6 0]
    list [lrange [dict get $first_slew sources A] 2 5] [lrange [dict get $last_slew sources A] 2 5]
} -result {{3e-10 1.8 3.16667e-10 0.0} {3e-10 1.8 3.16667e-10 0.0}}

test characterise-3.2 {a delay run gives its delay, slew and energy} -body {
    set figures [characterise::measure $inverter $corner $fast $good_run]
    list [dict keys $figures] [rounded [dict values $figures]]
} -result {{delay_s slew_s energy_j} {1e-10 6e-11 1.8e-13}}

test characterise-3.3 {an output just inside 2% of the supply from its rail has settled} -body {
    set path [run_variant settled {{5 3 0.035}}]
    rounded [dict get [characterise::measure $inverter $corner $fast $path] delay_s]
} -result 1e-10

test characterise-3.4 {an output just past 2% of the supply from its rail has not settled} -body {
    set path [run_variant unsettled {{5 3 0.037}}]
    characterise::measure $inverter $corner $fast $path
} -returnCodes error -match glob -result {*not settled*}

# Failures name the cell, the arc, its side state and grid point
set run_label {*cvg_inv_f_1 tt_025C_1v80*combinational A rise, S=1, slew 0.122474 ns, load 0.0147743 pF*}

test characterise-4.1 {a missing run file fails} -body {
    set runs [file join $output missing]
    file mkdir $runs
    set message [failure {characterise::collect $inverter $corner [list $middle] $runs}]
    list [string match $run_label $message] [string match "*[file join $runs run0.txt]*" $message]
} -result {1 1}

foreach {number name changes} {
    2 nan {{2 3 NaN}}
    3 truncated {{5 10 ""}}
    4 flat {{3 3 1.8} {4 3 1.8} {5 3 1.8}}
    5 header {{0 3 v(x)}}
} {
    test characterise-4.$number "a run file that is $name fails" -body {
        set path [run_variant $name $changes]
        set message [failure {characterise::collect $inverter $corner [list $middle] \
            [file dirname $path]}]
        string match $run_label $message
    } -result 1
}

# Result files read by the Liberty writer
set lefdir [file join $cases lef good]

# Write a result file for the Liberty writer
proc write_result {name result} {
    global output inverter
    set results [file join $output $name]
    file mkdir $results
    write_text [file join $results $inverter.tcl] "# Test result\n[list set result $result]\n"
    return $results
}

# Run the Liberty writer on one result folder
proc write_library {results} {
    global output lefdir corner inverter
    set path [file join $output [file tail $results].lib]
    file delete $path
    lassign [run_script char/liberty.tcl -lef $lefdir -results $results $corner $path $inverter] \
        code message
    return [list $code $message [file exists $path]]
}

set good [characterise::summarise $inverter $corner [fake_measured $inverter]]
set combinational [arc_number $inverter combinational A]

test characterise-5.1 {a good result writes a library} -body {
    lassign [write_library [write_result good $good]] code message written
    list $code $written
} -result {0 1}

test characterise-5.2 {each disable arc carries only the table of its direction} -body {
    set text [read_text [file join $output good.lib]]
    set found {}
    foreach group [lrange [split [string map [list "timing () \{" \x01] $text] \x01] 1 end] {
        set group [lindex [split [string map [list "internal_power () \{" \x01] $group] \x01] 0]
        if {[regexp {timing_type : "three_state_disable"} $group]} {
            regexp {related_pin : "(\w+)"} $group -> pin
            lappend found [list $pin [regexp -all {cell_rise \(} $group] \
                [regexp -all {cell_fall \(} $group]]
        }
    }
    set found
} -result {{A 0 1} {S 1 0}}

# Split a written library into its timing and internal power groups
proc groups_of {text keyword} {
    set found {}
    foreach part [lrange [split [string map [list "$keyword () \{" \x01] $text] \x01] 1 end] {
        lappend found [lindex [split [string map [list "timing () \{" \x01 \
            "internal_power () \{" \x01] $part] \x01] 0]
    }
    return $found
}

# Read the index_2 lines of one table kind in a group
proc load_indexes {group table} {
    set pattern [string cat $table {\s*\("\w+"\)\s*\{\s*index_1\s*\("[^"]*"\);} \
        {\s*index_2\s*\("([^"]*)"\)}]
    regexp -all -inline $pattern $group
}

# The fake output capacitance is the mean of 1 fF and 3 fF, 0.002 pF
test characterise-5.9 {delay and slew tables index the external load plus the output pin} -body {
    set text [read_text [file join $output good.lib]]
    set found {}
    foreach group [groups_of $text timing] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            foreach {whole loads} [load_indexes $group $table] {
                lappend found $loads
            }
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {10 {{0.0025, 0.00316575, 0.00471794, 0.00833687, 0.0167743, 0.0364461, 0.082}}}

test characterise-5.10 {power tables index the external load} -body {
    set text [read_text [file join $output good.lib]]
    set found {}
    foreach group [groups_of $text internal_power] {
        foreach table {rise_power fall_power} {
            foreach {whole loads} [load_indexes $group $table] {
                lappend found $loads
            }
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {4 {{0.0005, 0.00116575, 0.00271794, 0.00633687, 0.0147743, 0.0344461, 0.08}}}

test characterise-5.11 {disable arcs write their transition as a scalar 0 and keep the delay} -body {
    set text [read_text [file join $output good.lib]]
    set found {}
    foreach group [groups_of $text timing] {
        regexp {related_pin : "(\w+)"} $group -> pin
        regexp {timing_type : "(\w+)"} $group -> type
        lappend found [list $pin $type \
            [regexp -all {_transition \("scalar"\) \{\s*values \("0"\);\s*\}} $group] \
            [regexp -all {_transition \("delay_7x7"\)} $group] \
            [regexp -all {cell_(rise|fall) \("delay_7x7"\)} $group]]
    }
    lsort $found
} -result {{A combinational 0 2 2} {A three_state_disable 1 0 1} {A three_state_enable 0 1 1} {S three_state_disable 1 0 1} {S three_state_enable 0 1 1}}

# Replace one table of an arc in a result
proc with_table {result arc direction figure rows} {
    set arcs [dict get $result arcs]
    set entry [lindex $arcs [expr {$arc - 1}]]
    dict set entry tables $direction $figure $rows
    lset arcs [expr {$arc - 1}] $entry
    return [dict replace $result arcs $arcs]
}

# Prepare one folder per bad result
set missing_result [file join $output missing_result]
file mkdir $missing_result
set truncated_result [file join $output truncated_result]
file mkdir $truncated_result
file copy [file join $folder result_truncated.tcl] [file join $truncated_result $inverter.tcl]
set rows [table $good $combinational fall delay_s]
set short_rows [lreplace $rows 2 2 [lrange [lindex $rows 2] 0 5]]
set nan_rows [lreplace $rows 3 3 [lreplace [lindex $rows 3] 4 4 NaN]]

# Bad results stop the writer with a message naming the cell
foreach {number label results pattern} [list \
    3 {a missing result} $missing_result {*cvg_inv_f_1*} \
    4 {a result that is not Tcl} $truncated_result {*cvg_inv_f_1*} \
    5 {a result for another cell} [write_result other_cell [dict replace $good cell cvg_nand2_f_1]] \
        {*cvg_inv_f_1*cvg_nand2_f_1*} \
    6 {a result for another corner} [write_result other_corner [dict replace $good corner ss_100C_1v60]] \
        {*cvg_inv_f_1*ss_100C_1v60*} \
    7 {a table row of six entries} \
        [write_result short_row [with_table $good $combinational fall delay_s $short_rows]] \
        {*cvg_inv_f_1*combinational A*slew 2*} \
    8 {a NaN entry} [write_result nan_entry [with_table $good $combinational fall delay_s $nan_rows]] \
        {*cvg_inv_f_1*combinational A*slew 3, load 4*NaN*} \
] {
    test characterise-5.$number "$label stops the Liberty writer" -body {
        lassign [write_library $results] code message written
        list $code [string match $pattern $message] $written
    } -result {1 1 0}
}

# Liberty reader of the model writer
set snippet [file join $folder snippet.lib]

test characterise-6.1 {a Liberty snippet reads into nested groups} -body {
    set library [liberty_read::read $snippet]
    lassign $library name arguments attributes children
    set cell [lindex $children 0]
    set pin [lindex [liberty_read::children $cell pin Y] 0]
    set timing [lindex [liberty_read::children $pin timing] 0]
    set rise [lindex [liberty_read::children $timing cell_rise] 0]
    list $name $arguments $attributes [lindex $cell 0] [lindex $cell 1] [dict get [lindex $cell 2] area] \
        [llength [liberty_read::children $pin timing]] [dict get [lindex $timing 2] timing_type] \
        [lindex $rise 1] [llength [dict get [lindex $rise 2] values]] \
        [lindex [dict get [lindex $rise 2] values] 6]
} -result {library cvg_snippet {time_unit 1ns capacitive_load_unit {1.0 pf}} cell cvg_nand2_f_1 6.256 5 combinational delay_7x7 7 {0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77}}

test characterise-6.2 {a truncated Liberty file fails} -body {
    set path [file join $folder snippet_truncated.lib]
    set message [failure {liberty_read::read $path}]
    list [string match "*ends inside a group*" $message] [string match "*$path*" $message]
} -result {1 1}

test characterise-6.3 {a missing Liberty file fails} -body {
    liberty_read::read [file join $folder snippet_missing.lib]
} -returnCodes error -match glob -result {*snippet_missing.lib not found*}

test characterise-6.7 {cells read one by one equal the whole parse of the committed Liberty, in file order} -body {
    set path [file join $root lib cvg_tt_025C_1v80.lib]
    set whole [liberty_read::children [liberty_read::read $path] cell]
    set names [lmap cell $whole {lindex $cell 1 0}]
    list [llength $whole] [expr {[liberty_read::read_cells $path $names] eq $whole}] \
        [lmap cell [liberty_read::read_cells $path [lreverse [lrange $names end-1 end]]] {lindex $cell 1 0}]
} -result {5 1 {cvg_nor2_h_1 cvg_o21ai_h_1}}

test characterise-6.8 {a cell that the Liberty lacks is left out} -body {
    lmap cell [liberty_read::read_cells $snippet {nokit_nand2_1 cvg_nand2_f_1}] {lindex $cell 1 0}
} -result cvg_nand2_f_1

test characterise-6.9 {cells of a truncated Liberty file fail} -body {
    failure {liberty_read::read_cells [file join $folder snippet_truncated.lib] cvg_nand2_f_1}
} -match glob -result {*snippet_truncated.lib ends inside a group}

test characterise-6.10 {a file that is not a library group fails} -body {
    set path [file join $output cell_only.lib]
    write_text $path "/* one cell */\ncell (cvg_inv_f_1) { area : 1; }\n"
    failure {liberty_read::read_cells $path cvg_inv_f_1}
} -match glob -result {*cell_only.lib does not begin with a library group}

test characterise-6.11 {a missing Liberty file fails when cells are read} -body {
    failure {liberty_read::read_cells [file join $folder snippet_missing.lib] cvg_nand2_f_1}
} -match glob -result {Liberty file *snippet_missing.lib not found}

test characterise-6.4 {specify delays take the fourth row and column of each table} -body {
    set delays [verilog::liberty_delays [liberty_read::read $snippet] cvg_nand2_f_1]
    list [lsort -stride 2 [dict get $delays A]] [lsort -stride 2 [dict get $delays S]]
} -result {{01 0.44 10 1.44 1z 3.44 z1 2.44} {0z 5.44 z0 4.44}}

# Write a Liberty file with two combinational groups of one pin
proc two_groups {first second} {
    set groups {}
    foreach {sense value} [list positive_unate $first negative_unate $second] {
        set row [join [lrepeat 7 $value] ", "]
        set rows [join [lrepeat 7 "\"$row\""] ", "]
        lappend groups "timing () { related_pin : \"A\"; timing_type : \"combinational\";\
            timing_sense : \"$sense\"; cell_rise (\"delay_7x7\") { values ($rows); } }"
    }
    return "library (\"two\") { cell (\"cvg_xor2_f_1\") { pin (\"X\") { [join $groups " "] } } }\n"
}

test characterise-6.5 {two groups of one pin give the greater delay in both orders} -body {
    set path [file join $output two.lib]
    set found {}
    foreach {first second} {0.3 0.2 0.2 0.3} {
        write_text $path [two_groups $first $second]
        lappend found [dict get [verilog::liberty_delays [liberty_read::read $path] cvg_xor2_f_1] A 01]
    }
    set found
} -result {0.3 0.3}

test characterise-6.6 {delays from a library the writer made} -body {
    set delays [verilog::liberty_delays [liberty_read::read [file join $output good.lib]] $inverter]
    list [lsort -stride 2 [dict get $delays A]] [lsort -stride 2 [dict get $delays S]]
} -result {{01 0.1 10 0.1 1z 0.1 z1 0.1} {0z 0.1 z0 0.1}}

file delete -force $output
cleanupTests
