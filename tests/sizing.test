# Sizing study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts sizing.tcl]

set output [scratch_folder sizing]

# Figures of a point that every limit allows
proc allowed {args} {
    return [dict merge {ratio 1.0 mean_ps 100.0 rail_ratio 0.1 static_ratio 0.5} $args]
}

# Extraction shifts of the ratio and of static_ratio at each corner
proc shifts {args} {
    return [dict merge {ratio 0.0 typical 0.0 slow 0.0} $args]
}

# Point of the inverter's grid
proc inverter {args} {
    return [dict merge {wn 0.42 wp 1.0 ws 0.42 l 0.15 fn 1 fp 1 fs 1} $args]
}

# Write a results file from its lines
proc results {name lines} {
    global output
    set path [file join $output $name]
    write_text $path "[join $lines \n]\n"
    return $path
}

set good_inverter {
    {point 0 0.42 1.0 0.42 0.15 1 1 1}
    {fo4 A 1.5E-10 1.2E-10}
    {wake -1.0E-15 1.2 1.9 1.8}
    {dc 0 -1E-15 -2E-15 3E-15 1E-16 -1E-14 -2E-14 3E-14 1E-16}
    {dc 1 -4E-15 -1E-15 5E-15 1E-16 -2E-14 -1E-14 2E-14 1E-16}
}

# Cell width estimate
test sizing-1.1 {a footer inverter with single fingers takes its twin's three sites} -body {
    sizing::sites cvg_inv_f_1 [inverter wn 0.65 wp 1.0 ws 0.65]
} -result 3

test sizing-1.2 {each sleep finger takes a column, and two or more a site for their strap} -body {
    list [sizing::sites cvg_inv_f_1 [inverter fs 1]] [sizing::sites cvg_inv_f_1 [inverter fs 2]] \
        [sizing::sites cvg_inv_f_1 [inverter fs 3]]
} -result {3 5 6}

test sizing-1.3 {a longer pull-down channel adds its extra length in columns} -body {
    set point {wn 0.42 wp 1.0 ws 1.0 l 0.15 fn 1 fp 1 fs 1}
    list [sizing::sites cvg_nor2_h_1 $point] [sizing::sites cvg_nor2_h_1 [dict set point l 0.65]]
} -result {4 6}

test sizing-1.4 {the pfet row counts the header's fingers with the series pull-up} -body {
    sizing::sites cvg_nor2_h_1 {wn 0.42 wp 0.84 ws 1.0 l 0.15 fn 1 fp 2 fs 3}
} -result 9

# Limits of a point
test sizing-2.1 {a point inside every limit is allowed} -body {
    sizing::refusals cvg_inv_f_1 [inverter] [allowed] [allowed] [shifts]
} -result {}

test sizing-2.2 {a cell one site past twice its twin is refused, one at the cap is not} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter fs 3] [allowed] [allowed] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter fn 2 fs 3] [allowed] [allowed] [shifts]]
} -result {{} {{7 sites}}}

test sizing-2.3 {a ratio just past the guarded window is refused at either end} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.231] [allowed] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.229] [allowed] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 0.819] [allowed] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 0.821] [allowed] [shifts]]
} -result {{{ratio 1.231 with extraction}} {} {{ratio 0.819 with extraction}} {}}

test sizing-2.4 {the extraction shift is added to the schematic ratio} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.2] [allowed] [shifts ratio 0.04]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.2] [allowed] [shifts ratio -0.04]]
} -result {{{ratio 1.240 with extraction}} {}}

test sizing-2.5 {a rail ratio just past the guard is refused at each corner} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed rail_ratio 0.451] [allowed] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed] [allowed rail_ratio 0.451] [shifts]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed rail_ratio 0.449] [allowed rail_ratio 0.449] [shifts]]
} -result {{{rail_ratio 0.451 at typical}} {{rail_ratio 0.451 at slow}} {}}

test sizing-2.6 {a sleep device just past four times the logic device is refused} -body {
    list [sizing::refusals cvg_a21oi_f_1 [inverter ws 0.84 fs 2] [allowed] [allowed] [shifts]] \
        [sizing::refusals cvg_a21oi_f_1 [inverter ws 0.85 fs 2] [allowed] [allowed] [shifts]] \
        [sizing::refusals cvg_nor2_h_1 {wn 0.42 wp 0.5 ws 1.01 l 0.15 fn 1 fp 1 fs 2} [allowed] [allowed] [shifts]]
} -result {{} {{sleep device over four times the logic device}} {{sleep device over four times the logic device}}}

test sizing-2.7 {a footer's static_ratio just past 0.98 is refused at each corner, one at 0.98 is not} -body {
    list [sizing::refusals cvg_nand2_f_1 [inverter] [allowed static_ratio 0.981] [allowed] [shifts]] \
        [sizing::refusals cvg_nand2_f_1 [inverter] [allowed] [allowed static_ratio 0.981] [shifts]] \
        [sizing::refusals cvg_nand2_f_1 [inverter] [allowed static_ratio 0.98] [allowed static_ratio 0.979] \
            [shifts]]
} -result {{{static_ratio 0.981 at typical with extraction}} {{static_ratio 0.981 at slow with extraction}} {}}

test sizing-2.8 {each corner's static shift is added with its sign, at its own corner} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed static_ratio 0.95] [allowed static_ratio 0.95] \
            [shifts typical 0.04 slow -0.04]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed static_ratio 0.95] [allowed static_ratio 0.95] \
            [shifts typical -0.04 slow 0.04]] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed static_ratio 1.0] [allowed static_ratio 1.0] \
            [shifts typical -0.03 slow -0.03]]
} -result {{{static_ratio 0.990 at typical with extraction}} {{static_ratio 0.990 at slow with extraction}} {}}

test sizing-2.9 {a header cell is not held to the supply row} -body {
    sizing::refusals cvg_nor2_h_1 {wn 0.42 wp 1.0 ws 1.0 l 0.15 fn 1 fp 1 fs 1} \
        [allowed static_ratio 1.2] [allowed static_ratio 1.2] [shifts]
} -result {}

test sizing-2.10 {without the window a ratio miss is not a refusal} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.4] [allowed] [shifts] 0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.4 static_ratio 1.1] [allowed] [shifts] 0]
} -result {{} {{static_ratio 1.100 at typical with extraction}}}

test sizing-2.11 {the distance from the guarded window is measured from its nearer edge} -body {
    list [format %.3f [sizing::window_distance 1.3 -0.05]] [format %.3f [sizing::window_distance 0.8 0.0]] \
        [sizing::window_distance 1.0 0.0] [format %.3f [sizing::window_distance 1.2 0.05]]
} -result {0.020 0.020 0.0 0.020}

# Choice of a point
test sizing-3.1 {the faster of two allowed points is chosen, in either order} -body {
    set points [list [inverter] [inverter ws 0.65]]
    list [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 90] [allowed mean_ps 80]] \
            [list [allowed] [allowed]] [shifts]] \
        [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 80] [allowed mean_ps 90]] \
            [list [allowed] [allowed]] [shifts]]
} -result {1 0}

test sizing-3.2 {a faster point that is refused is passed over} -body {
    set points [list [inverter] [inverter ws 0.65]]
    sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 90] [allowed mean_ps 80 ratio 1.3]] \
        [list [allowed] [allowed]] [shifts]
} -result 0

test sizing-3.3 {a tie goes to the narrower cell, then to the narrower sleep device} -body {
    set wide [inverter fs 3]
    set narrow [inverter ws 0.65]
    set least [inverter ws 0.42]
    list [sizing::choose cvg_inv_f_1 [list $wide $narrow] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] [shifts]] \
        [sizing::choose cvg_inv_f_1 [list $narrow $least] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] [shifts]] \
        [sizing::choose cvg_inv_f_1 [list $least $narrow] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] [shifts]]
} -result {1 1 0}

test sizing-3.6 {a point within 2% of the least delay with a lower rail ratio wins, in either order} -body {
    set points [list [inverter] [inverter wp 0.84]]
    set slow [list [allowed] [allowed]]
    list [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100 rail_ratio 0.3] \
            [allowed mean_ps 101.9 rail_ratio 0.1]] $slow [shifts]] \
        [sizing::choose cvg_inv_f_1 [lreverse $points] [list [allowed mean_ps 101.9 rail_ratio 0.1] \
            [allowed mean_ps 100 rail_ratio 0.3]] $slow [shifts]] \
        [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100 rail_ratio 0.3] \
            [allowed mean_ps 102.1 rail_ratio 0.1]] $slow [shifts]]
} -result {1 0 0}

test sizing-3.7 {the rail ratio at the slow corner counts in the tie} -body {
    set points [list [inverter] [inverter wp 0.84]]
    sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100] [allowed mean_ps 101]] \
        [list [allowed rail_ratio 0.4] [allowed rail_ratio 0.2]] [shifts]
} -result 1

test sizing-3.4 {no point that the limits besides the window allow gives -1} -body {
    sizing::choose cvg_inv_f_1 [list [inverter]] [list [allowed ratio 1.4 rail_ratio 0.6]] [list [allowed]] \
        [shifts]
} -result -1

test sizing-3.8 {of two tied footer points the lower worst static_ratio wins, in either order} -body {
    set points [list [inverter] [inverter wp 0.84]]
    set typical [list [allowed static_ratio 0.6] [allowed static_ratio 0.3]]
    set slow [list [allowed static_ratio 0.5] [allowed static_ratio 0.7]]
    list [sizing::choose cvg_nand2_f_1 $points $typical $slow [shifts]] \
        [sizing::choose cvg_nand2_f_1 [lreverse $points] [lreverse $typical] [lreverse $slow] [shifts]]
} -result {0 1}

test sizing-3.9 {static_ratio counts in the tie before the rail ratio} -body {
    set points [list [inverter] [inverter wp 0.84]]
    sizing::choose cvg_nand2_f_1 $points [list [allowed static_ratio 0.5 rail_ratio 0.1] \
        [allowed static_ratio 0.4 rail_ratio 0.3]] [list [allowed static_ratio 0.1] [allowed static_ratio 0.1]] \
        [shifts]
} -result 1

test sizing-3.10 {with no point in the window the nearest one is taken, in either order} -body {
    set points [list [inverter] [inverter wp 0.84] [inverter wp 0.75]]
    set typical [list [allowed ratio 1.30 mean_ps 90] [allowed ratio 1.27 mean_ps 95] \
        [allowed ratio 1.26 mean_ps 96 static_ratio 0.99]]
    set slow [list [allowed] [allowed] [allowed]]
    list [sizing::choose cvg_nand2_f_1 $points $typical $slow [shifts]] \
        [sizing::choose cvg_nand2_f_1 [lreverse $points] [lreverse $typical] $slow [shifts]]
} -result {1 1}

test sizing-3.11 {a point in the window is taken over a faster one outside it} -body {
    set points [list [inverter] [inverter wp 0.84]]
    sizing::choose cvg_nand2_f_1 $points [list [allowed ratio 1.26 mean_ps 80] [allowed ratio 1.22 mean_ps 120]] \
        [list [allowed] [allowed]] [shifts]
} -result 1

test sizing-3.12 {points equally near the window go to the faster one} -body {
    set points [list [inverter] [inverter wp 0.84]]
    sizing::choose cvg_nand2_f_1 $points [list [allowed ratio 1.3 mean_ps 100] [allowed ratio 1.3 mean_ps 90]] \
        [list [allowed] [allowed]] [shifts]
} -result 1

test sizing-3.5 {neighbours differ by one grid step in one size} -body {
    set points [sizing::points cvg_inv_f_1]
    set centre [inverter wn 0.52 wp 0.75 ws 0.52 fs 2]
    set index [lsearch -exact $points $centre]
    lsort [lmap neighbour [sizing::neighbours cvg_inv_f_1 $points $index] {lindex $points $neighbour}]
} -result [lsort [list [inverter wn 0.42 wp 0.75 ws 0.52 fs 2] [inverter wn 0.65 wp 0.75 ws 0.52 fs 2] \
    [inverter wn 0.52 wp 0.64 ws 0.52 fs 2] [inverter wn 0.52 wp 0.84 ws 0.52 fs 2] \
    [inverter wn 0.52 wp 0.75 ws 0.42 fs 2] [inverter wn 0.52 wp 0.75 ws 0.65 fs 2] \
    [inverter wn 0.52 wp 0.75 ws 0.52 fp 2 fs 2] [inverter wn 0.52 wp 0.75 ws 0.52 fs 1] \
    [inverter wn 0.52 wp 0.75 ws 0.52 fs 3]]]

# Timing and sleep figures
test sizing-4.1 {the slowest rise and fall are taken over the inputs, in either order} -body {
    set one [sizing::timing {A {rise 2e-10 fall 1e-10} B {rise 1e-10 fall 1.6e-10}}]
    set two [sizing::timing {A {rise 1e-10 fall 1.6e-10} B {rise 2e-10 fall 1e-10}}]
    list [dict get $one tplh_ps] [dict get $one tphl_ps] [format %.4f [dict get $one ratio]] [dict get $one mean_ps] \
        [expr {$one eq $two}]
} -result {200.0 160.0 1.2500 180.0 1}

test sizing-4.2 {a footer's rail ratio is its VGND current, in the worst state} -body {
    set dc {0 {-1e-15 0 2e-15 0 -1e-14 0 1e-14 0} 1 {-1e-15 0 3e-15 0 -1e-14 0 3e-14 0}}
    set result [sizing::sleep_ratios $dc footer]
    list [dict get $result rail_ratio] [dict get $result static_ratio]
} -result {0.2 0.1}

test sizing-4.3 {the worst state is found in either order} -body {
    set first {0 {-5e-15 0 1e-15 0 -1e-14 0 1e-14 0} 1 {-1e-15 0 1e-15 0 -1e-14 0 1e-14 0}}
    set second {0 {-1e-15 0 1e-15 0 -1e-14 0 1e-14 0} 1 {-5e-15 0 1e-15 0 -1e-14 0 1e-14 0}}
    list [dict get [sizing::sleep_ratios $first footer] static_state] \
        [dict get [sizing::sleep_ratios $second footer] static_state]
} -result {0 1}

test sizing-4.4 {a header's rail ratio is its VPWR current} -body {
    set dc {00 {-4e-15 -1e-12 1e-12 0 -1e-14 -1e-12 1e-12 0}}
    dict get [sizing::sleep_ratios $dc header] rail_ratio
} -result 0.4

test sizing-4.5 {a receiver that ends at the wrong level after wake-up fails} -body {
    set record [dict create point [inverter] fo4 {A {rise 1e-10 fall 1e-10}} \
        wake {charge -1e-15 low 0.2 high 1.8 end 0.3} dc {0 {-1 0 1 0 -1 0 1 0}}]
    failure {sizing::evaluate cvg_inv_f_1 $record 1.8 1}
} -match glob -result {*receiver ends at 0.3 V*}

test sizing-4.6 {excursion and sleep pin follow the cell's kind} -body {
    set record [dict create point [inverter] fo4 {A {rise 1e-10 fall 1e-10}} \
        wake {charge -1.8e-15 low 1.2 high 1.9 end 1.8} dc {0 {-1 0 1 0 -1 0 1 0}}]
    set footer [sizing::evaluate cvg_inv_f_1 $record 1.8 1]
    dict set record wake end 0.0
    dict set record fo4 {A {rise 1e-10 fall 1e-10} B {rise 1e-10 fall 1e-10}}
    dict set record dc {00 {-1 0 1 0 -1 0 1 0}}
    set header [sizing::evaluate cvg_nor2_h_1 $record 1.8 1]
    list [format %.2f [dict get $footer excursion_v]] [format %.2f [dict get $header excursion_v]] \
        [format %.2f [dict get $footer sleep_pin_ff]]
} -result {0.60 1.90 1.00}

# Results reader
test sizing-5.1 {a whole results file is read} -body {
    set records [sizing::read_results [results good.txt $good_inverter] cvg_inv_f_1 1]
    list [llength $records] [dict get [lindex $records 0] point ws] [dict get [lindex $records 0] wake low]
} -result {1 0.42 1.2}

set number 2
foreach {name change result} {
    missing_state {4 {}} {*has 1 of 2 DC states*}
    garbled_current {3 {dc 0 -1E-15 volts 3E-15 1E-16 -1E-14 -2E-14 3E-14 1E-16}} {*"volts" is not a number*}
    repeated_state {4 {dc 0 -4E-15 -1E-15 5E-15 1E-16 -2E-14 -1E-14 2E-14 1E-16}} {*state 0 unknown or repeated*}
    unknown_input {1 {fo4 B 1.5E-10 1.2E-10}} {*input B unknown or repeated*}
    negative_delay {1 {fo4 A -1.5E-10 1.2E-10}} {*is not positive*}
    missing_wake {2 {}} {*no wake line*}
    stray_line {2 {wake -1.0E-15 1.2 1.9 1.8 extra}} {*four values, once*}
    unknown_kind {4 {leak 1 2 3}} {*cannot read*}
    point_order {0 {point 1 0.42 1.0 0.42 0.15 1 1 1}} {*point 1 out of order*}
    short_point {0 {point 0 0.42 1.0 0.42 0.15}} {*needs its index and 7 sizes*}
} {
    test sizing-5.$number "a results file with a $name fails" -body {
        set lines $good_inverter
        lassign $change index text
        set lines [lreplace $lines $index $index {*}[expr {$text eq "" ? {} : [list $text]}]]
        failure {sizing::read_results [results $name.txt $lines] cvg_inv_f_1 1}
    } -match glob -result $result
    incr number
}

test sizing-5.20 {an empty results file fails} -body {
    failure {sizing::read_results [results empty.txt {}] cvg_inv_f_1 1}
} -match glob -result {*no grid points*}

test sizing-5.21 {a missing results file fails} -body {
    failure {sizing::read_results [file join $output none.txt] cvg_inv_f_1 1}
} -match glob -result {*none.txt*}

test sizing-5.23 {a point that is not the grid's fails} -body {
    set expected [list [inverter ws 0.52]]
    failure {sizing::read_results [results grid.txt $good_inverter] cvg_inv_f_1 1 $expected}
} -match glob -result {*point does not match the grid*}

test sizing-5.24 {a file with fewer points than the grid fails} -body {
    set expected [list [inverter] [inverter ws 0.52]]
    failure {sizing::read_results [results grid.txt $good_inverter] cvg_inv_f_1 1 $expected}
} -match glob -result {*1 of 2 grid points*}

test sizing-5.22 {timing in a DC-only run fails} -body {
    failure {sizing::read_results [results dc_only.txt $good_inverter] cvg_inv_f_1 0}
} -match glob -result {*timing found in a DC-only run*}

# References
set reference_tt {
    {labels twin_extracted drawn_schematic drawn_extracted}
    {chain twin_schematic A 1E-10 8E-11}
    {chain twin_extracted A 1.2E-10 9E-11}
    {chain drawn_schematic A 1.3E-10 1E-10}
    {chain drawn_extracted A 1.5E-10 1.25E-10}
    {dc 0 -2E-15 -1E-15 3E-15 0 -1E-15 -1E-15 2E-15 0 -2E-15 -1E-15 3E-15 0}
    {dc 1 -2E-15 -2E-15 4E-15 0 -1E-15 -1E-15 2E-15 0 -1E-15 -1E-15 2E-15 0}
}
set reference_ss {
    {labels twin_extracted drawn_schematic drawn_extracted}
    {dc 0 -2E-12 -1E-12 3E-12 0 -1E-12 -1E-12 2E-12 0 -1E-12 -1E-12 2E-12 0}
    {dc 1 -1E-12 -1E-12 2E-12 0 -1E-12 -1.25E-12 2E-12 0 -1E-12 -1.5E-12 2E-12 0}
}

# Write a reference folder from the lines of each corner
proc reference_folder {name typical slow} {
    global output
    set folder [file join $output $name]
    foreach corner {tt_025C_1v80 ss_100C_1v60} lines [list $typical $slow] {
        file mkdir [file join $folder $corner]
        write_text [file join $folder $corner results.txt] "[join $lines \n]\n"
    }
    return $folder
}

test sizing-6.1 {a reference folder without the twin's extraction chain fails} -body {
    set lines [lreplace $reference_tt 2 2]
    failure {sizing::read_references [reference_folder no_twin $lines $reference_ss] cvg_inv_f_1}
} -match glob -result {*no twin_extracted chain*}

test sizing-6.4 {the worst static_ratio and its state are read at each corner} -body {
    set result [sizing::read_references [reference_folder good $reference_tt $reference_ss] cvg_inv_f_1]
    list [dict map {corner value} [dict get $result drawn_schematic static] {format %.3f $value}] \
        [dict map {corner value} [dict get $result drawn_extracted static] {format %.3f $value}] \
        [dict get $result drawn_extracted state] [format %.3f [dict get $result drawn_extracted ratio]]
} -result {{tt_025C_1v80 0.667 ss_100C_1v60 1.125} {tt_025C_1v80 1.000 ss_100C_1v60 1.250}\
    {tt_025C_1v80 0 ss_100C_1v60 1} 1.200}

foreach {number name corner index text result} {
    5 garbled_current tt 5 {dc 0 -2E-15 -1E-15 3E-15 0 -1E-15 -1E-15 2E-15 0 -2E-15 amps 3E-15 0}
        {*"amps" is not a number*}
    6 missing_state ss 2 {} {*1 of 2 DC states*}
    7 short_line ss 1 {dc 0 -2E-12 -1E-12 3E-12 0} {*four currents for each label*}
    8 chain_at_slow ss 1 {chain twin_extracted A 1E-10 1E-10} {*at tt_025C_1v80 only*}
    9 labels_late tt 6 {labels twin_extracted} {*labels come first*}
    10 no_twin_label tt 0 {labels drawn_schematic} {*name twin_extracted*}
    11 repeated_state ss 2 {dc 0 -1E-12 -1E-12 2E-12 0 -1E-12 -1.25E-12 2E-12 0 -1E-12 -1.5E-12 2E-12 0}
        {*state 0 unknown or repeated*}
    12 zero_twin tt 5 {dc 0 0 0 0 0 -1E-15 -1E-15 2E-15 0 -2E-15 -1E-15 3E-15 0}
        {*not positive*}
} {
    test sizing-6.$number "a reference folder with a $name fails" -body {
        set typical $reference_tt
        set slow $reference_ss
        set lines [set [expr {$corner eq "tt" ? "typical" : "slow"}]]
        set lines [lreplace $lines $index $index {*}[expr {$text eq "" ? {} : [list $text]}]]
        set [expr {$corner eq "tt" ? "typical" : "slow"}] $lines
        failure {sizing::read_references [reference_folder $name $typical $slow] cvg_inv_f_1}
    } -match glob -result $result
}

test sizing-6.13 {a missing corner's file fails} -body {
    set folder [reference_folder one_corner $reference_tt $reference_ss]
    file delete [file join $folder ss_100C_1v60 results.txt]
    failure {sizing::read_references $folder cvg_inv_f_1}
} -match glob -result {*no measurement file*}

test sizing-6.2 {an undrawn cell takes the greatest shift of its kind, a drawn one its own} -body {
    set references {
        cvg_inv_f_1 {drawn_schematic {ratio 1.2} drawn_extracted {ratio 1.15}}
        cvg_nand2_f_1 {drawn_schematic {ratio 1.2} drawn_extracted {ratio 1.23}}
        cvg_nor2_h_1 {drawn_schematic {ratio 1.0} drawn_extracted {ratio 1.1}}
        cvg_a21oi_f_1 {}
    }
    list [format %.3f [lindex [sizing::shift cvg_a21oi_f_1 $references ratio] 0]] \
        [format %.3f [lindex [sizing::shift cvg_inv_f_1 $references ratio] 0]] \
        [format %.3f [lindex [sizing::shift cvg_o21ai_h_1 $references ratio] 0]]
} -result {0.030 -0.050 0.100}

test sizing-6.14 {a static shift is taken at its own corner, with its sign, in either order} -body {
    set one {
        cvg_inv_f_1 {drawn_schematic {static {tt 0.5 ss 0.9}} drawn_extracted {static {tt 0.45 ss 0.95}}}
        cvg_nand2_f_1 {drawn_schematic {static {tt 0.5 ss 0.9}} drawn_extracted {static {tt 0.52 ss 0.85}}}
    }
    set two [dict create cvg_nand2_f_1 [dict get $one cvg_nand2_f_1] cvg_inv_f_1 [dict get $one cvg_inv_f_1]]
    lmap references [list $one $two] {
        list [format %.3f [lindex [sizing::shift cvg_a21oi_f_1 $references {static tt}] 0]] \
            [format %.3f [lindex [sizing::shift cvg_a21oi_f_1 $references {static ss}] 0]] \
            [format %.3f [lindex [sizing::shift cvg_inv_f_1 $references {static ss}] 0]]
    }
} -result {{0.020 0.050 0.050} {0.020 0.050 0.050}}

test sizing-6.3 {no drawn cell of the kind fails} -body {
    failure {sizing::shift cvg_o21ai_h_1 {cvg_inv_f_1 {drawn_schematic {ratio 1} drawn_extracted {ratio 1}}} ratio}
} -match glob -result {*no drawn header cell*}

# Strips and the junction estimate
test sizing-7.1 {a nand2 with single fingers shares its output pfet diffusion and its series nodes} -body {
    sizing::expand cvg_nand2_f_1 {fn 1 fp 1 fs 1}
} -result {{vpwr mpa y mpb vpwr} {y mna stack mnb foot ms vgnd}}

test sizing-7.3 {data fingers repeat the strip reversed, and two footer fingers take a strip of their own} -body {
    sizing::expand cvg_nand2_f_1 {fn 1 fp 2 fs 2}
} -result {{vpwr mpa y mpb vpwr mpb y mpa vpwr} {y mna stack mnb foot} {vgnd ms foot ms vgnd}}

test sizing-7.4 {a header's fingers start at the terminal that lets its strip go on} -body {
    list [lrange [lindex [sizing::expand cvg_nor2_h_1 {fn 1 fp 1 fs 1}] 0] 0 2] \
        [lrange [lindex [sizing::expand cvg_nor2_h_1 {fn 1 fp 1 fs 2}] 0] 0 4] \
        [lrange [lindex [sizing::expand cvg_nor2_h_1 {fn 1 fp 1 fs 3}] 0] 0 6]
} -result {{vpwr ms head} {head ms vpwr ms head} {vpwr ms head ms vpwr ms head}}

test sizing-7.5 {a strip that cannot be laid out fails} -body {
    failure {sizing::expand cvg_nand2_f_1 {fn 2 fp 1 fs 1}}
} -match glob -result {*cannot be laid out with fn2_fp1_fs1*}

test sizing-7.6 {strip ends are contacted, ports and repeated nodes contacted, lone series nodes shared} -body {
    sizing::sides cvg_o21ai_h_1 {fn 1 fp 1 fs 1}
} -result {{ms head contacted vpwr end} {mpa1 mid shared head contacted} {mpa2 y contacted mid shared}\
    {mpb1 y contacted head end} {mna1 low end vgnd contacted} {mna2 low contacted vgnd contacted}\
    {mnb1 y end low contacted}}

set drawn_inverter [join {
    {.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y}
    {XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15}
    {XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15}
    {XMN0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
    {XMS0 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
    {XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
    {.ends}} \n]

test sizing-7.7 {a hand-written schematic gives its grid point} -body {
    sizing::drawn_point $drawn_inverter cvg_inv_f_1
} -result {wn 0.42 wp 0.64 ws 0.42 l 0.15 fn 1 fp 2 fs 2}

# Hand values: the pull-up fingers share Y between them (0.135 x 0.64 um, 0.64 + 0.27
# um each) and end on VPWR (0.26 x 0.64, 2 x 0.9); the data nfet's strip has two
# ends; the footer strip runs VGND, foot, VGND.
test sizing-7.8 {the estimate follows the strips finger by finger, either way round} -body {
    lrange [split [sizing::with_junctions $drawn_inverter cvg_inv_f_1] \n] 1 5
} -result {{XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.1664 ps=1.8}\
    {XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91}\
    {XMN0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36}\
    {XMS0 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36}\
    {XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36}}

test sizing-7.9 {each net's diffusion is summed over its device sides} -body {
    set totals [sizing::diffusions [sizing::with_junctions $drawn_inverter cvg_inv_f_1]]
    lmap net {Y FOOT VGND} {format "%.4f %.3f" [dict get $totals $net a] [dict get $totals $net p]}
} -result {{0.2820 3.180} {0.2226 2.740} {0.2184 2.720}}

test sizing-7.18 {each diffusion kind gives its share of area and its perimeter} -body {
    lmap kind {end contacted shared} {
        lmap value [sizing::junction $kind 0.42] {format %.4f [expr $value]}
    }
} -result {{0.1092 1.3600} {0.0567 0.6900} {0.0441 0.6300}}

test sizing-7.19 {an unknown diffusion kind fails} -body {
    failure {sizing::junction wide 0.42}
} -match glob -result {*unknown diffusion kind wide*}

test sizing-7.16 {the gap of an estimate is its largest net difference, either sign, in either order} -body {
    set extracted {Y {a 0.2 p 2.0} STACK {a 0.27 p 2.54}}
    set one {Y {a 0.2 p 2.0} STACK {a 0.21 p 2.42}}
    set two {STACK {a 0.21 p 2.42} Y {a 0.2 p 2.0}}
    set over {Y {a 0.25 p 2.0} STACK {a 0.27 p 2.54}}
    list [sizing::estimate_gap $one $extracted] [sizing::estimate_gap $two $extracted] \
        [sizing::estimate_gap $over $extracted] [sizing::estimate_gap $extracted $extracted] \
        [sizing::estimate_gap {Y {a 0.2009 p 2.0}} {Y {a 0.2 p 2.0}}]
} -result {{the estimate is furthest from the extraction on STACK's area, -22%}\
    {the estimate is furthest from the extraction on STACK's area, -22%}\
    {the estimate is furthest from the extraction on Y's area, +25%}\
    {the estimate matches the extraction on every net within 0.5%}\
    {the estimate matches the extraction on every net within 0.5%}}

test sizing-7.17 {a net that the estimate lacks fails} -body {
    failure {sizing::estimate_gap {Y {a 0.2 p 2.0}} {Y {a 0.2 p 2.0} FOOT {a 0.1 p 1.0}}}
} -match glob -result {*no diffusion on FOOT*}

foreach {number name from to result} {
    10 junctions {w=0.42 l=0.15} {w=0.42 l=0.15 ad=0.1} {*already has junctions*}
    11 unknown_device {XMS1 foot S VGND} {XMS1 foot Y VGND} {*matches no device of the study*}
    12 unequal_widths {XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42}
        {XMS1 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52} {*ws is both 0.42 and 0.52*}
    13 missing_device {XMN0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {} {*has no device mn*}
    14 garbled_width {XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64} {XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=wide}
        {*"wide" is not a number*}
} {
    test sizing-7.$number "a schematic with $name fails" -body {
        set text [string map [list $from $to] $drawn_inverter]
        failure {sizing::with_junctions $text cvg_inv_f_1}
    } -match glob -result $result
}

test sizing-7.15 {pull-ups with unequal finger counts fail} -body {
    set text [join {
        {.subckt cvg_nand2_f_1 A B S VGND VNB VPB VPWR Y}
        {XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15}
        {XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15}
        {XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15}
        {XN0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
        {XN1 stack B foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
        {XS0 foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}
        {.ends}} \n]
    failure {sizing::drawn_point $text cvg_nand2_f_1}
} -match glob -result {*mpb has 1 fingers, other devices of wp 2*}

# Worst-state split
set worst_lines {
    {pins dut 0.1 -1.5E-12 -1.75E-12 3E-14 3.2E-12}
    {device dut x0 p 3.7E-13 0 -3E-13 0 1.3E-13}
    {device dut x1 p 3.7E-13 -3E-13 0 1.4E-13 0}
    {device dut x2 n 0 -1E-12 0 5E-14 0}
    {pins twin 0 -0.9E-12 -1.1E-12 2E-12 0}
    {device twin x0 p 4.4E-13 -3E-13 0 2.5E-13 0}
    {device twin x3 p 4.4E-13 0 -3E-13 0 2.5E-13}
}

test sizing-9.1 {the VDD current splits into channel, pfet junction and GIDL, and the rest} -body {
    set worst [sizing::read_worst [results worst.txt $worst_lines]]
    lmap key {y vpwr vpb channel junction gidl other} {format %.3g [expr {$key eq "y" ? [dict get $worst dut y] :
        [dict get $worst dut $key] * 1e12}]}
} -result {0.1 1.5 1.75 1.5 0.6 0.27 0.88}

test sizing-9.2 {the kind that carries the difference is named with its sign, in either order} -body {
    set more {dut {channel 2e-12 junction 1e-12 gidl 1e-12 vpwr 2e-12 vpb 2e-12}
        twin {channel 1e-12 junction 0.5e-12 gidl 1e-12 vpwr 1e-12 vpb 1.5e-12}}
    set less {dut {channel 1e-12 junction 0.5e-12 gidl 1e-12 vpwr 1e-12 vpb 1.5e-12}
        twin {channel 2e-12 junction 1e-12 gidl 1e-12 vpwr 2e-12 vpb 2e-12}}
    set junction {dut {channel 1e-12 junction 2e-12 gidl 1e-12 vpwr 1e-12 vpb 3e-12}
        twin {channel 0.9e-12 junction 1e-12 gidl 1e-12 vpwr 0.9e-12 vpb 2e-12}}
    list [sizing::carrier $more] [sizing::carrier $less] [sizing::carrier $junction]
} -result {{channel, +1.00 pA} {channel, -1.00 pA} {junction, +1.00 pA}}

test sizing-9.9 {totals within 2% count as a tie, just past it do not} -body {
    set tie {dut {channel 1.02e-12 junction 1e-12 gidl 0 vpwr 1.02e-12 vpb 1e-12}
        twin {channel 1e-12 junction 1e-12 gidl 0 vpwr 1e-12 vpb 1e-12}}
    set past {dut {channel 1.05e-12 junction 1e-12 gidl 0 vpwr 1.05e-12 vpb 1e-12}
        twin {channel 1e-12 junction 1e-12 gidl 0 vpwr 1e-12 vpb 1e-12}}
    list [sizing::carrier $tie] [sizing::carrier $past]
} -result {{none, within 2%} {channel, +0.05 pA}}

foreach {number name index text result} {
    3 garbled_current 1 {device dut x0 p 3.7E-13 0 leak 0 1.3E-13} {*"leak" is not a number*}
    5 device_first 0 {device dut x0 p 0 0 0 0 0} {*pins line before*}
    6 short_pins 4 {pins twin 0 -0.9E-12} {*five values*}
    7 unknown_line 3 {bulk dut 1} {*cannot read*}
} {
    test sizing-9.$number "a worst-state file with a $name fails" -body {
        set lines [lreplace $worst_lines $index $index {*}[expr {$text eq "" ? {} : [list $text]}]]
        failure {sizing::read_worst [results $name.txt $lines]}
    } -match glob -result $result
}

test sizing-9.4 {a worst-state file without the twin fails} -body {
    failure {sizing::read_worst [results no_twin.txt [lrange $worst_lines 0 3]]}
} -match glob -result {*no pins line for twin*}

test sizing-9.10 {the worst-state rows give each side in pA, the ratio and the carrier} -body {
    set worst [sizing::read_worst [results rows.txt $worst_lines]]
    sizing::worst_rows cvg_nand2_f_1 ss_100C_1v60 "drawn, extracted" 11 $worst
} -result {{| cvg_nand2_f_1 | ss_100C_1v60 | drawn, extracted | A=1 B=1 | 0.100 | 1.500 | 1.750 | 0.030 | 3.200 | 1.500 | 0.600 | 0.270 | 0.880 | 1.625 | channel, +0.60 pA |}\
    {| sky130_fd_sc_hd__nand2_1 | ss_100C_1v60 | extracted | A=1 B=1 | 0.000 | 0.900 | 1.100 | 2.000 | 0.000 | 0.900 | 0.600 | 0.500 | 0.000 |  |  |}}

test sizing-9.11 {the summary row adds each shift at its own corner and names a ratio miss} -body {
    set point [inverter wp 0.64 fp 2 fs 3]
    list [sizing::summary_row cvg_nand2_f_1 $point [allowed ratio 1.27 mean_ps 140 static_ratio 0.3] \
            [allowed static_ratio 0.86] [shifts ratio -0.04 typical 0.01 slow -0.02] 105.0 0] \
        [sizing::summary_row cvg_nor2_h_1 {wn 0.42 wp 1.0 ws 1.0 l 0.4 fn 1 fp 1 fs 2} [allowed ratio 1.3] \
            [allowed] [shifts] 100.0 1]
} -result {{| cvg_nand2_f_1 | 0.42 / 3 x 0.42 / 2 x 0.64 | 7 | 1.230 | 140.0 | 105.0 | 1.33 | 0.310 | 0.840 |  |}\
    {| cvg_nor2_h_1 | 0.42 / 2 x 1.0 / 1.0, L 0.4 | 6 | 1.300 | 100.0 | 100.0 | 1.00 | 0.500 | 0.500 | ratio outside the window; the supply row wins; supply row not applied (header cell) |}}

# Each pfet of the extracted nand2 is biased alone at the voltages of the worst
# state, with its own body and VPWR sources. Their sums must match the split taken
# from ngspice's device values within 2%, which a swapped sign or a factor of 2 fails.
test sizing-9.8 {the worst-state split of cvg_nand2_f_1 at ss matches its pfets biased one by one} -body {
    require_tool ngspice
    set cell cvg_nand2_f_1
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "$path is missing; run make first"
    }
    set text [join [figures::subcircuit [figures::text $path] $cell $path] \n]
    set folder [file join $output worst]
    sizing::run [sizing::worst_deck $cell ss_100C_1v60 $text 11 worst.txt] $folder
    set worst [sizing::read_worst [file join $folder worst.txt]]

    set lines [list "* pfets of $cell one by one" {*}[corners::model_lines ss_100C_1v60]]
    lappend lines ".option gmin=1e-15" ".temp 100" "vy y 0 [dict get $worst dut y]" "vhigh high 0 1.6"
    set bodies {}
    set supplies {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![string match *pfet* [lindex $words 5]]} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        set nodes {}
        foreach node [lrange $words 1 3] {
            switch -- [string toupper $node] {
                Y {lappend nodes y}
                VPWR {lappend nodes supply_$name; lappend supplies $name}
                A - B {lappend nodes high}
                default {error "unexpected pfet node $node"}
            }
        }
        lappend lines "vsupply_$name supply_$name 0 1.6" "vbody_$name body_$name 0 1.6"
        lappend lines "$name [join $nodes] body_$name [join [lrange $words 5 end]]"
        lappend bodies "i(vbody_$name)"
    }
    set channel [join [lmap name [lsort -unique $supplies] {set name "i(vsupply_$name)"}] +]
    lappend lines ".control" "op" "let body = [join $bodies +]" "let channel = $channel"
    lappend lines "echo figure body \$&body" "echo figure channel \$&channel"
    lappend lines ".endc" ".end"
    set deck [file join $output pfets.sp]
    write_text $deck "[join $lines \n]\n"
    set single [read_figures [run_ngspice $deck] {body channel}]
    set split_body [expr {[dict get $worst dut junction] + [dict get $worst dut gidl]}]
    set split_channel [dict get $worst dut channel]
    puts "  body [format %.4g [expr {-[dict get $single body] * 1e12}]] pA alone, [format %.4g [expr {$split_body * 1e12}]]\
        pA split; channel [format %.4g [expr {-[dict get $single channel] * 1e12}]] pA alone,\
        [format %.4g [expr {$split_channel * 1e12}]] pA split"
    expr {abs(-[dict get $single body] / $split_body - 1) < 0.02
        && abs(-[dict get $single channel] / $split_channel - 1) < 0.02
        && abs([dict get $worst dut other] / ($split_body + $split_channel)) < 0.02}
} -result 1

# Sleep pin against a second simulation, and the FO4 chain against the fo4 bench
#
# The sleep pin's charge over one edge is checked against its small-signal
# capacitance, averaged over the swing from AC runs at 19 gate biases. Both see the
# same devices, so 10% still fails a factor of 2 or a missing overlap.
test sizing-8.1 {the sleep pin's charge matches its AC capacitance over the swing within 10%} -body {
    require_tool ngspice
    set folder [file join $output one_point]
    set point [inverter ws 0.65 fs 3]
    sizing::run [sizing::grid_deck cvg_inv_f_1 tt_025C_1v80 [list $point] results.txt 1] $folder
    set record [lindex [sizing::read_results [file join $folder results.txt] cvg_inv_f_1 1] 0]
    set measured [dict get [sizing::evaluate cvg_inv_f_1 $record 1.8 1] sleep_pin_ff]

    set lines [list "* sleep pin AC capacitance" {*}[corners::model_lines tt_025C_1v80]]
    lappend lines ".option gmin=1e-15" ".temp 25"
    lappend lines ".param vdd=1.8 wn=[dict get $point wn] wp=[dict get $point wp] ws=0.65 l=0.15 wl=0.15"
    lappend lines {*}[sizing::schematic cvg_inv_f_1 {fn 1 fp 1 fs 3}]
    lappend lines "vdd vdd 0 1.8" "vs s 0 dc 0 ac 1"
    lappend lines "xcell 0 s 0 0 vdd vdd y cvg_inv_f_1"
    lappend lines ".control" "set num_threads=1" "let total = 0" "let k = 0"
    lappend lines "while k < 19" "  alter vs dc = k*0.1" "  ac lin 1 1meg 1meg"
    lappend lines "  let c = abs(imag(i(vs)))/(2*pi*1e6)"
    lappend lines "  if k = 0 or k = 18" "    let total = total + c/2" "  else"
    lappend lines "    let total = total + c" "  end" "  destroy" "  let k = k + 1" "end"
    lappend lines "let average = total/18" "echo figure average \$&average" ".endc" ".end"
    set deck [file join $output sleep_pin_ac.sp]
    write_text $deck "[join $lines \n]\n"
    set average [dict get [read_figures [run_ngspice $deck] average] average]
    set average [expr {$average * 1e15}]
    puts "  sleep pin [format %.3f $measured] fF by charge, [format %.3f $average] fF by AC"
    expr {abs($measured / $average - 1.0) < 0.1}
} -result 1

test sizing-8.2 {the reference chain gives the fo4 bench's twin delays} -body {
    set folder [file join $output reference]
    sizing::references cvg_inv_f_1 $folder
    set chains [sizing::read_references $folder cvg_inv_f_1]
    set run [signoff_sim signoff/cvg.toml fo4_inv_f_1 tt_025C_1v80 [file join $output signoff_fo4]]
    source [file join $root benches fo4.tcl]
    set bench [fo4::timings [file join $run fo4.txt] {A}]
    set rise [lindex [dict get $bench twin A rise] 0]
    set fall [lindex [dict get $bench twin A fall] 0]
    set twin [dict get $chains twin_extracted]
    puts "  twin rise [format %.1f [dict get $twin tplh_ps]] ps against [format %.1f [expr {$rise * 1e12}]],\
        fall [format %.1f [dict get $twin tphl_ps]] ps against [format %.1f [expr {$fall * 1e12}]]"
    expr {abs([dict get $twin tplh_ps] / ($rise * 1e12) - 1) < 0.01
        && abs([dict get $twin tphl_ps] / ($fall * 1e12) - 1) < 0.01}
} -result 1

# The references solve each input state once at DC; the sleep bench solves each of its
# 200 vectors after a transient. Both must give the drawn cell's worst static_ratio at
# ss within 2%, which a swapped cell and twin or a missing pin current fails.
test sizing-8.3 {the references' static_ratio of cvg_inv_f_1 at ss matches its sleep bench} -body {
    set folder [file join $output reference]
    if {![file isdirectory $folder]} {
        sizing::references cvg_inv_f_1 $folder
    }
    set static [dict get [sizing::read_references $folder cvg_inv_f_1] drawn_extracted static ss_100C_1v60]
    set figures [post_figures [signoff_sim signoff/cvg.toml sleep_inv_f_1 ss_100C_1v60 \
        [file join $output signoff_sleep]]]
    if {![dict exists $figures static_ratio]} {
        error "the sleep bench printed no static_ratio"
    }
    set bench [dict get $figures static_ratio]
    puts "  static_ratio [format %.4f $static] from the references, [format %.4f $bench] from the sleep bench"
    expr {abs($static / $bench - 1) < 0.02}
} -result 1

cleanupTests
