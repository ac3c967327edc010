# Sizing study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts sizing.tcl]

set output [scratch_folder sizing]

# Figures of a point that every limit allows
proc allowed {args} {
    return [dict merge {ratio 1.0 mean_ps 100.0 rail_ratio 0.1 static_ratio 0.5} $args]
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
    sizing::refusals cvg_inv_f_1 [inverter] [allowed] [allowed] 0.0
} -result {}

test sizing-2.2 {a cell one site past twice its twin is refused, one at the cap is not} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter fs 3] [allowed] [allowed] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter fn 2 fs 3] [allowed] [allowed] 0.0]
} -result {{} {{7 sites}}}

test sizing-2.3 {a ratio just past the guarded window is refused at either end} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.231] [allowed] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.229] [allowed] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 0.819] [allowed] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 0.821] [allowed] 0.0]
} -result {{{ratio 1.231 with extraction}} {} {{ratio 0.819 with extraction}} {}}

test sizing-2.4 {the extraction shift is added to the schematic ratio} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.2] [allowed] 0.04] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed ratio 1.2] [allowed] -0.04]
} -result {{{ratio 1.240 with extraction}} {}}

test sizing-2.5 {a rail ratio just past the guard is refused at each corner} -body {
    list [sizing::refusals cvg_inv_f_1 [inverter] [allowed rail_ratio 0.451] [allowed] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed] [allowed rail_ratio 0.451] 0.0] \
        [sizing::refusals cvg_inv_f_1 [inverter] [allowed rail_ratio 0.449] [allowed rail_ratio 0.449] 0.0]
} -result {{{rail_ratio 0.451 at typical}} {{rail_ratio 0.451 at slow}} {}}

test sizing-2.6 {a sleep device just past four times the logic device is refused} -body {
    list [sizing::refusals cvg_a21oi_f_1 [inverter ws 0.84 fs 2] [allowed] [allowed] 0.0] \
        [sizing::refusals cvg_a21oi_f_1 [inverter ws 0.85 fs 2] [allowed] [allowed] 0.0] \
        [sizing::refusals cvg_nor2_h_1 {wn 0.42 wp 0.5 ws 1.01 l 0.15 fn 1 fp 1 fs 2} [allowed] [allowed] 0.0]
} -result {{} {{sleep device over four times the logic device}} {{sleep device over four times the logic device}}}

# Choice of a point
test sizing-3.1 {the faster of two allowed points is chosen, in either order} -body {
    set points [list [inverter] [inverter ws 0.65]]
    list [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 90] [allowed mean_ps 80]] \
            [list [allowed] [allowed]] 0.0] \
        [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 80] [allowed mean_ps 90]] \
            [list [allowed] [allowed]] 0.0]
} -result {1 0}

test sizing-3.2 {a faster point that is refused is passed over} -body {
    set points [list [inverter] [inverter ws 0.65]]
    sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 90] [allowed mean_ps 80 ratio 1.3]] \
        [list [allowed] [allowed]] 0.0
} -result 0

test sizing-3.3 {a tie goes to the narrower cell, then to the narrower sleep device} -body {
    set wide [inverter fs 3]
    set narrow [inverter ws 0.65]
    set least [inverter ws 0.42]
    list [sizing::choose cvg_inv_f_1 [list $wide $narrow] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] 0.0] \
        [sizing::choose cvg_inv_f_1 [list $narrow $least] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] 0.0] \
        [sizing::choose cvg_inv_f_1 [list $least $narrow] [list [allowed] [allowed]] \
            [list [allowed] [allowed]] 0.0]
} -result {1 1 0}

test sizing-3.6 {a point within 2% of the least delay with a lower rail ratio wins, in either order} -body {
    set points [list [inverter] [inverter wp 0.84]]
    set slow [list [allowed] [allowed]]
    list [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100 rail_ratio 0.3] \
            [allowed mean_ps 101.9 rail_ratio 0.1]] $slow 0.0] \
        [sizing::choose cvg_inv_f_1 [lreverse $points] [list [allowed mean_ps 101.9 rail_ratio 0.1] \
            [allowed mean_ps 100 rail_ratio 0.3]] $slow 0.0] \
        [sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100 rail_ratio 0.3] \
            [allowed mean_ps 102.1 rail_ratio 0.1]] $slow 0.0]
} -result {1 0 0}

test sizing-3.7 {the rail ratio at the slow corner counts in the tie} -body {
    set points [list [inverter] [inverter wp 0.84]]
    sizing::choose cvg_inv_f_1 $points [list [allowed mean_ps 100] [allowed mean_ps 101]] \
        [list [allowed rail_ratio 0.4] [allowed rail_ratio 0.2]] 0.0
} -result 1

test sizing-3.4 {no allowed point gives -1} -body {
    sizing::choose cvg_inv_f_1 [list [inverter]] [list [allowed ratio 1.4]] [list [allowed]] 0.0
} -result -1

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

# Reference chains
test sizing-6.1 {a reference file without the twin's extraction fails} -body {
    set path [results reference.txt {{twin_schematic A 1E-10 8E-11}}]
    failure {sizing::read_references $path cvg_inv_f_1}
} -match glob -result {*no twin_extracted chain*}

test sizing-6.2 {an undrawn cell takes the greatest shift of its kind, a drawn one its own} -body {
    set references {
        cvg_inv_f_1 {drawn_schematic {ratio 1.2} drawn_extracted {ratio 1.15}}
        cvg_nand2_f_1 {drawn_schematic {ratio 1.2} drawn_extracted {ratio 1.23}}
        cvg_nor2_h_1 {drawn_schematic {ratio 1.0} drawn_extracted {ratio 1.1}}
        cvg_a21oi_f_1 {}
    }
    list [format %.3f [lindex [sizing::shift cvg_a21oi_f_1 $references] 0]] \
        [format %.3f [lindex [sizing::shift cvg_inv_f_1 $references] 0]] \
        [format %.3f [lindex [sizing::shift cvg_o21ai_h_1 $references] 0]]
} -result {0.030 -0.050 0.100}

test sizing-6.3 {no drawn cell of the kind fails} -body {
    failure {sizing::shift cvg_o21ai_h_1 {cvg_inv_f_1 {drawn_schematic {ratio 1} drawn_extracted {ratio 1}}}}
} -match glob -result {*no drawn header cell*}

# Junction estimate on a hand-written schematic
test sizing-7.1 {a series node is shared diffusion, a port or a three-way node has contacts} -body {
    set text [join {
        {.subckt cell A S VGND VNB VPB VPWR Y}
        {XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15}
        {XN Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15}
        {XS foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15}
        {.ends}} \n]
    lrange [split [sizing::with_junctions $text] \n] 2 3
} -result {{XN Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.13 pd=1.52 as=0.0525 ps=0.71} {XS foot S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.0525 pd=0.71 as=0.13 ps=1.52}}

test sizing-7.2 {a schematic that already has junctions fails} -body {
    failure {sizing::with_junctions ".subckt c A Y\nX1 Y A 0 0 n w=1 l=0.15 ad=1\n.ends"}
} -match glob -result {*already has junctions*}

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
    require_tool signoff
    set folder [file join $output reference]
    sizing::references cvg_inv_f_1 $folder
    set chains [sizing::read_references [file join $folder results.txt] cvg_inv_f_1]
    set out [file join $output signoff_fo4]
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/cvg.toml fo4_inv_f_1 --corner tt_025C_1v80 \
        --out $out 2>@1} log]
    cd $here
    if {$failed} {
        error "signoff sim failed: $log"
    }
    source [file join $root benches fo4.tcl]
    set bench [fo4::timings [file join $out spec fo4_inv_f_1 tt_025C_1v80 fo4.txt] {A}]
    set rise [lindex [dict get $bench twin A rise] 0]
    set fall [lindex [dict get $bench twin A fall] 0]
    set twin [dict get $chains twin_extracted]
    puts "  twin rise [format %.1f [dict get $twin tplh_ps]] ps against [format %.1f [expr {$rise * 1e12}]],\
        fall [format %.1f [dict get $twin tphl_ps]] ps against [format %.1f [expr {$fall * 1e12}]]"
    expr {abs([dict get $twin tplh_ps] / ($rise * 1e12) - 1) < 0.01
        && abs([dict get $twin tphl_ps] / ($fall * 1e12) - 1) < 0.01}
} -result 1

cleanupTests
