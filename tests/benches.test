# Bench post-script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches fo4.tcl]
source [file join $root benches sleep.tcl]
source [file join $root benches vectors.tcl]

set folder [file join $cases benches]
set output [scratch_folder benches]

# Format numbers for comparison
proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# Write a copy of a case file with some lines changed
#
# Each change is a line number and its new text. An empty text blanks the line, so
# the other lines keep their numbers, and the number "end" adds a last line.
proc variant {case name changes} {
    global folder output
    set lines [split [string trimright [read_text [file join $folder $case]] \n] \n]
    dict for {number text} $changes {
        if {$number eq "end"} {
            lappend lines $text
        } else {
            lset lines [expr {$number - 1}] $text
        }
    }
    set path [file join $output $name]
    write_text $path "[join $lines \n]\n"
    return $path
}

# Number reader
test benches-1.1 {number reads what ngspice prints} -body {
    list [figures::number 1.98629E-10 here] [figures::number -4 here] [figures::number 0 here]
} -result {1.98629e-10 -4.0 0.0}

set number 2
foreach text {nan NaN -nan inf -Inf Infinity {} { } volts 1.2.3 {1.8 V} 0x10 1e} {
    test benches-1.$number "number refuses \"$text\"" -body {
        figures::number $text {sleep.txt line 4}
    } -returnCodes error -result "sleep.txt line 4: \"$text\" is not a number"
    incr number
}

# Line reader
test benches-1.20 {lines keeps the line numbers and skips blank lines} -body {
    set path [file join $output lines.txt]
    write_text $path "cvg A rise\n\n  \ntwin A rise\n"
    figures::lines $path
} -result {1 {cvg A rise} 4 {twin A rise}}

test benches-1.21 {lines of a missing file fails and names it} -body {
    set path [file join $output missing.txt]
    expr {[failure {figures::lines $path}] eq "no measurement file $path"}
} -result 1

# Greatest of a dict
test benches-1.30 {greatest takes the greatest value placed first} -body {
    figures::greatest {A 3e-10 B 2e-10 C 1e-10}
} -result {A 3e-10}

test benches-1.31 {greatest takes the greatest value placed last} -body {
    figures::greatest {A 1e-10 B 2e-10 C 3e-10}
} -result {C 3e-10}

test benches-1.32 {greatest of negative values} -body {
    list [figures::greatest {A -3 B -1}] [figures::greatest {A -1 B -3}]
} -result {{B -1} {A -1}}

test benches-1.33 {a tie gives the first key} -body {
    list [figures::greatest {A 1 B 2 C 2}] [figures::greatest {A 2 B 2}]
} -result {{B 2} {A 2}}

test benches-1.34 {greatest of nothing fails} -body {
    figures::greatest {}
} -returnCodes error -result {nothing to take the greatest of}

# Ratio
test benches-1.40 {ratio divides} -body {
    list [figures::ratio 3 2 test] [figures::ratio -1 4 test]
} -result {1.5 -0.25}

test benches-1.41 {a zero divisor fails} -body {
    figures::ratio 1 0 {mean VDD current}
} -returnCodes error -result {mean VDD current: the kit twin's value 0 is not positive}

test benches-1.42 {a negative divisor fails} -body {
    figures::ratio 1 -2e-12 {mean VDD current}
} -returnCodes error -result {mean VDD current: the kit twin's value -2e-12 is not positive}

# Run folder
set saved_dir [array get env SIGNOFF_DIR]

test benches-1.50 {folder names the run folder} -setup {
    set env(SIGNOFF_DIR) $output
} -body {
    figures::folder
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved_dir
} -result $output

test benches-1.51 {folder fails when SIGNOFF_DIR is unset} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    figures::folder
} -cleanup {
    array set env $saved_dir
} -returnCodes error -result {SIGNOFF_DIR does not name the run folder}

test benches-1.52 {folder fails when SIGNOFF_DIR names a file} -setup {
    set env(SIGNOFF_DIR) [file join $output lines.txt]
    write_text $env(SIGNOFF_DIR) "\n"
} -body {
    figures::folder
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved_dir
} -returnCodes error -result {SIGNOFF_DIR does not name the run folder}

test benches-1.53 {folder fails when SIGNOFF_DIR names nothing} -setup {
    set env(SIGNOFF_DIR) [file join $output no_such_folder]
} -body {
    figures::folder
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved_dir
} -returnCodes error -result {SIGNOFF_DIR does not name the run folder}

# FO4 timings
set fo4_good [file join $folder fo4_nand2_f_1 fo4.txt]

test benches-2.1 {a good FO4 file reads into side, input and edge} -body {
    set timings [fo4::timings $fo4_good {A B}]
    list [dict keys $timings] [dict keys [dict get $timings cvg]] [dict keys [dict get $timings twin B]] \
        [dict get $timings cvg B fall] [dict get $timings twin A rise]
} -result {{cvg twin} {A B} {rise fall} {1.6e-10 1.2e-10 1.5e-10} {1.4e-10 8e-11 1.3e-10}}

foreach {number label changes pattern} {
    2 {a missing side} {5 {} 6 {} 7 {} 8 {}} {fo4_missing_side.txt: no twin A rise timing}
    3 {a missing input} {3 {} 4 {} 7 {} 8 {}} {fo4_missing_input.txt: no cvg B rise timing}
    4 {a missing edge} {6 {}} {fo4_missing_edge.txt: no twin A fall timing}
    5 {a duplicate line} {end {cvg B rise 1.5E-10 1.2E-10 1.3E-10}}
        {fo4_duplicate.txt line 9: cvg B rise appears twice}
    6 {an unknown side} {5 {dut A rise 1.4E-10 8E-11 1.3E-10}} {fo4_side.txt line 5: unknown side*}
    7 {an unknown input} {3 {cvg C rise 1.5E-10 1.2E-10 1.3E-10}} {fo4_input.txt line 3: unknown side*}
    8 {an unknown edge} {2 {cvg A falling 1.2E-10 1.1E-10 1.4E-10}} {fo4_edge.txt line 2: unknown side*}
    9 {a garbled number} {3 {cvg B rise 1.5E-1O 1.2E-10 1.3E-10}}
        {fo4_garbled.txt line 3: "1.5E-1O" is not a number}
    10 {a NaN} {7 {twin B rise 1E-10 nan 1.2E-10}} {fo4_nan.txt line 7: "nan" is not a number}
    11 {a zero time} {4 {cvg B fall 1.6E-10 0 1.5E-10}} {fo4_zero.txt line 4: time 0 is not positive}
    12 {a negative time} {6 {twin A fall -1.1E-10 8E-11 1.1E-10}}
        {fo4_negative.txt line 6: time -1.1E-10 is not positive}
    13 {a line of five words} {1 {cvg A rise 2E-10 1.1E-10}} {fo4_short.txt line 1: expected side*}
    14 {a line of seven words} {1 {cvg A rise 2E-10 1.1E-10 1.3E-10 1E-10}}
        {fo4_long.txt line 1: expected side*}
} {
    # Take the case file name from the message
    regexp {^[^ :]+} $pattern name
    test benches-2.$number "$label in an FO4 file fails" -body {
        fo4::timings [variant [file join fo4_nand2_f_1 fo4.txt] $name $changes] {A B}
    } -returnCodes error -match glob -result $pattern
}

# FO4 summary
#
# Every delay is 1e-10 apart from the named ones, keyed by side, input and edge.
proc fo4_delays {delays} {
    set timings [dict create]
    foreach side {cvg twin} {
        foreach input {A B} {
            foreach edge {rise fall} {
                set delay 1e-10
                if {[dict exists $delays "$side $input $edge"]} {
                    set delay [dict get $delays "$side $input $edge"]
                }
                dict set timings $side $input $edge [list $delay 8e-11 1.2e-10]
            }
        }
    }
    return $timings
}

set number 1
foreach {side edge} {cvg rise cvg fall twin rise twin fall} {
    foreach {order slow fast} {first A B last B A} {
        test benches-3.$number "summarise takes the slowest $side $edge with the slower input $order" -body {
            set delays [dict create "$side $slow $edge" 3e-10 "$side $fast $edge" 2e-10]
            set result [fo4::summarise [fo4_delays $delays]]
            list [dict get $result $side $edge] [dict get $result $side ${edge}_input]
        } -result [list 3e-10 $slow]
        incr number
    }
}

# In units of 100 ps the slowest delays are cvg rise 2.0 (A) and fall 1.6 (B),
# and twin rise 1.45 (B) and fall 1.1 (A)
test benches-3.10 {ratio and kit_ratio of the good FO4 file} -body {
    set result [fo4::summarise [fo4::timings $fo4_good {A B}]]
    list [dict get $result cvg rise_input] [dict get $result cvg fall_input] \
        [dict get $result twin rise_input] [dict get $result twin fall_input] \
        [rounded [list [dict get $result ratio] [dict get $result kit_ratio]]]
} -result {A B B A {1.25 1.41176}}

# Netlist footing
test benches-4.1 {footing passes when both cells are extracted} -body {
    figures::footing [file join $folder netlist_extracted.spice] cvg_inv_f_1 sky130_fd_sc_hd__inv_1
} -result 1

test benches-4.2 {footing passes when both cells are schematics} -body {
    figures::footing [file join $folder netlist_schematic.spice] cvg_inv_f_1 sky130_fd_sc_hd__inv_1
} -result 0

test benches-4.3 {footing fails when only the gated cell is extracted} -body {
    figures::footing [file join $folder netlist_cell_extracted.spice] cvg_inv_f_1 sky130_fd_sc_hd__inv_1
} -returnCodes error -result {the kit twin sky130_fd_sc_hd__inv_1 is a schematic but cvg_inv_f_1 is not; compare both on one footing}

test benches-4.4 {footing fails when only the twin is extracted} -body {
    figures::footing [file join $folder netlist_twin_extracted.spice] cvg_inv_f_1 sky130_fd_sc_hd__inv_1
} -returnCodes error -result {the kit twin sky130_fd_sc_hd__inv_1 is extracted but cvg_inv_f_1 is not; compare both on one footing}

# Extracted twin
test benches-4.5 {extracted_twin passes when the twin equals the reference} -body {
    set path [file join $folder netlist_extracted.spice]
    figures::extracted_twin $path cvg_inv_f_1 sky130_fd_sc_hd__inv_1 $path
} -result {}

test benches-4.6 {extracted_twin fails when a twin device differs from the reference} -body {
    set path [file join $folder netlist_extracted.spice]
    set reference [file join $output reference_changed.spice]
    set text [read_text $path]
    set count [regsub {(X\d+ VPWR A Y VPB \S+ )ad=\S+} $text {\1ad=0.5} text]
    write_text $reference $text
    list $count [failure {figures::extracted_twin $path cvg_inv_f_1 sky130_fd_sc_hd__inv_1 $reference}]
} -match glob -result {1 {the twin sky130_fd_sc_hd__inv_1 in * differs from *reference_changed.spice}}

test benches-4.7 {extracted_twin fails without a reference} -body {
    set path [file join $folder netlist_extracted.spice]
    failure {figures::extracted_twin $path cvg_inv_f_1 sky130_fd_sc_hd__inv_1 \
        [file join $output none.spice]}
} -match glob -result {no *none.spice; make extracts the kit twins}

test benches-4.8 {extracted_twin fails when both cells are schematics} -body {
    set path [file join $folder netlist_schematic.spice]
    failure {figures::extracted_twin $path cvg_inv_f_1 sky130_fd_sc_hd__inv_1 $path}
} -result {cvg_inv_f_1 and sky130_fd_sc_hd__inv_1 are schematics; the bench compares extracted netlists}

test benches-4.9 {a gated cell without devices fails rather than counting as extracted} -body {
    figures::footing [file join $folder netlist_no_devices.spice] cvg_inv_f_1 sky130_fd_sc_hd__inv_1
} -returnCodes error -result {subcircuit cvg_inv_f_1 has no devices}

# Subcircuit copy
proc subcircuit_of {path name} {
    join [figures::subcircuit [read_text $path] $name $path] \n
}

test benches-4.10 {subcircuit copies the last block of a netlist} -body {
    subcircuit_of [file join $folder netlist_schematic.spice] sky130_fd_sc_hd__inv_1
} -result [join {
    {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y}
    {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}
    {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}
    .ends
} \n]

test benches-4.11 {subcircuit stops at the end of the first block} -body {
    set block [subcircuit_of [file join $folder netlist_extracted.spice] cvg_inv_f_1]
    set lines [split $block \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {6 {.subckt cvg_inv_f_1 A S VGND VNB VPB VPWR Y} {.ends cvg_inv_f_1}}

test benches-4.12 {subcircuit of a missing name fails} -body {
    set path [file join $folder netlist_schematic.spice]
    expr {[failure {subcircuit_of $path sky130_fd_sc_hd__nand2_1}] eq \
        "no complete subcircuit sky130_fd_sc_hd__nand2_1 in $path"}
} -result 1

test benches-4.13 {subcircuit of a block left open at the end of the file fails} -body {
    set path [file join $folder subcircuit_open_last.spice]
    expr {[failure {subcircuit_of $path sky130_fd_sc_hd__inv_1}] eq \
        "no complete subcircuit sky130_fd_sc_hd__inv_1 in $path"}
} -result 1

test benches-4.14 {subcircuit of a block left open before the next block fails} -body {
    set path [file join $folder subcircuit_open_middle.spice]
    expr {[failure {subcircuit_of $path sky130_fd_sc_hd__inv_1}] eq \
        "no complete subcircuit sky130_fd_sc_hd__inv_1 in $path"}
} -result 1

# Sleep vector sets
set sleep_vectors [file join $folder sleep_nand2_f_1.sp]

test benches-5.1 {a good vector set gives its rows} -body {
    sleep::vectors $sleep_vectors {A B}
} -result {{0 0} {1 0} {1 1}}

foreach {number label changes pattern} {
    2 {inputs in another order} {2 {* vector B A}}
        {vectors_order.sp: vectors of {B A}, expected {A B}}
    3 {another input name} {2 {* vector A C}}
        {vectors_name.sp: vectors of {A C}, expected {A B}}
    4 {an index out of order} {4 {*      2 1 0}}
        {vectors_index.sp line 4: vector out of order or of the wrong width}
    5 {a row too wide} {4 {*      1 1 0 1}}
        {vectors_wide.sp line 4: vector out of order or of the wrong width}
    6 {a row too narrow} {5 {*      2 1}}
        {vectors_narrow.sp line 5: vector out of order or of the wrong width}
    7 {a header without rows} {3 {} 4 {} 5 {}} {vectors_empty.sp: no vectors}
    8 {rows without a header} {2 {}} {vectors_headless.sp: no vectors}
} {
    # Take the case file name from the message
    regexp {^[^ :]+} $pattern name
    test benches-5.$number "a vector set with $label fails" -body {
        sleep::vectors [variant sleep_nand2_f_1.sp $name $changes] {A B}
    } -returnCodes error -result $pattern
}

# Input levels, 10% of the supply from a rail
set number 1
foreach {voltage bit} {0.179 0 -0.179 0 1.621 1 1.979 1} {
    test benches-6.$number "an input at $voltage V of 1.8 V reads $bit" -body {
        sleep::bit $voltage 1.8 here
    } -result $bit
    incr number
}

foreach voltage {0.181 -0.181 1.619 1.981 0.9} {
    test benches-6.$number "an input at $voltage V of 1.8 V fails" -body {
        sleep::bit $voltage 1.8 here
    } -returnCodes error -result "here: input at $voltage V is at neither rail"
    incr number
}

test benches-6.$number {the band follows the supply at 1.6 V} -body {
    list [sleep::bit 0.159 1.6 here] [sleep::bit 1.441 1.6 here] \
        [catch {sleep::bit 0.161 1.6 here}] [catch {sleep::bit 1.439 1.6 here}]
} -result {0 1 1 1}

# Sleep measurements
set sleep_good [file join $folder sleep_good.txt]
set rows [sleep::vectors $sleep_vectors {A B}]

test benches-7.1 {a good sleep file reads into windows, mean and DC points} -body {
    set data [sleep::measurements $sleep_good $rows 1.8]
    list [dict get $data windows] [dict get $data mean] [dict get $data dc 2]
} -result {{0 {1.79 1.81} 1 {1.8 1.8} 2 {1.78 1.8}} {-2.5e-9 1e-10 -1.1e-9 3e-10} {dut_vpwr -4e-15 dut_vpb -1e-16 dut_vgnd 3e-15 dut_vnb 1e-15 twin_vpwr -5e-15 twin_vpb -1e-12 twin_vgnd 1e-12 twin_vnb 4e-23 receiver 1.79}}

foreach {number label changes pattern} {
    2 {a missing window line} {2 {}}
        {sleep_window.txt: 2 windows, 3 DC points and 4 mean currents for 3 vectors}
    3 {a missing DC line} {6 {}}
        {sleep_dc.txt: 3 windows, 2 DC points and 4 mean currents for 3 vectors}
    4 {a missing mean line} {4 {}}
        {sleep_mean.txt: 3 windows, 3 DC points and 0 mean currents for 3 vectors}
    5 {a vector with two windows} {end {window 1 1.8 1.8 1.79 0}}
        {sleep_twice.txt line 8: vector 1 appears twice}
    6 {a vector with two DC points} {end {dc 0 -5E-15 -1E-16 2E-15 3E-15 -1E-13 -2E-17 1E-13 3E-15 1.8}}
        {sleep_dc_twice.txt line 8: vector 0 appears twice}
    7 {a second mean line} {end {mean -2.5E-09 1E-10 -1.1E-09 3E-10}}
        {sleep_mean_twice.txt line 8: a second mean line}
    8 {a window index past the last vector} {3 {window 3 1.78 1.8 1.8 1.8}}
        {sleep_index.txt line 3: "3" is not a vector index below 3}
    9 {a negative DC index} {7 {dc -1 -4E-15 -1E-16 3E-15 1E-15 -5E-15 -1E-12 1E-12 4E-23 1.79}}
        {sleep_negative.txt line 7: "-1" is not a vector index below 3}
    10 {a garbled current} {4 {mean -2.5E-09 1E-10 -1.1E-O9 3E-10}}
        {sleep_garbled.txt line 4: "-1.1E-O9" is not a number}
    11 {a garbled receiver level} {5 {dc 0 -5E-15 -1E-16 2E-15 3E-15 -1E-13 -2E-17 1E-13 3E-15 nan}}
        {sleep_nan.txt line 5: "nan" is not a number}
    12 {inputs that disagree with the vector set} {2 {window 1 1.8 1.8 0.02 0}}
        {sleep_inputs.txt line 2: vector 1 had inputs {0 0}, the vector set gives {1 0}}
    13 {an input at neither rail} {1 {window 0 1.79 1.81 0.9 0}}
        {sleep_rail.txt line 1: input at 0.9 V is at neither rail}
    14 {an unknown line kind} {end {tran 0 1.8}} {sleep_kind.txt line 8: cannot read "tran 0 1.8"}
    15 {a window line of the wrong length} {1 {window 0 1.79 1.81 0.01}}
        {sleep_short.txt line 1: a window line needs the vector, two voltages and 2 inputs}
} {
    # Take the case file name from the message
    regexp {^[^ :]+} $pattern name
    test benches-7.$number "a sleep file with $label fails" -body {
        sleep::measurements [variant sleep_good.txt $name $changes] $rows 1.8
    } -returnCodes error -result $pattern
}

# Sleep summary

# Return one DC point, equal on both sides apart from the named values
proc point {args} {
    set values [dict create dut_vpwr -1e-12 dut_vpb 0 dut_vgnd 1e-12 dut_vnb 0 \
        twin_vpwr -1e-12 twin_vpb 0 twin_vgnd 1e-12 twin_vnb 0]
    return [dict merge $values $args]
}

# Build bench data from DC points, with the receiver quiet unless told otherwise
#
# A footer cell's receiver rests at the supply and a header cell's at ground.
# windows maps a vector to its {min max} swing.
proc bench_data {kind points {windows {}} {mean {-2.5e-9 1e-10 -1.1e-9 3e-10}}} {
    set quiet [expr {$kind eq "footer" ? 1.8 : 0.0}]
    set data [dict create windows {} mean $mean dc {}]
    set index 0
    foreach point $points {
        dict set data dc $index [dict merge [list receiver $quiet] $point]
        dict set data windows $index [list $quiet $quiet]
        incr index
    }
    dict for {index window} $windows {
        dict set data windows $index $window
    }
    return $data
}

# Count wrong vectors at 1.8 V, half the supply at 0.9 V
foreach {number label kind points windows wrong} [list \
    1 {a footer receiver minimum just under half counts} footer [list [point] [point]] \
        {0 {0.899 1.8}} 1 \
    2 {a footer receiver minimum just over half does not count} footer [list [point] [point]] \
        {0 {0.901 1.8}} 0 \
    3 {a header receiver maximum just over half counts} header [list [point] [point]] \
        {1 {0 0.901}} 1 \
    4 {a header receiver maximum just under half does not count} header [list [point] [point]] \
        {1 {0 0.899}} 0 \
    5 {a footer DC level just under half counts} footer [list [point receiver 0.899] [point]] {} 1 \
    6 {a footer DC level just over half does not count} footer [list [point receiver 0.901] [point]] {} 0 \
    7 {a header DC level just over half counts} header [list [point] [point receiver 0.901]] {} 1 \
    8 {a header DC level just under half does not count} header [list [point] [point receiver 0.899]] {} 0 \
    9 {a footer vector wrong in its window and at DC counts once} footer \
        [list [point receiver 0.2] [point]] {0 {0.1 1.8}} 1 \
    10 {a footer receiver maximum past half is not wrong} footer [list [point] [point]] \
        {0 {1.8 1.95}} 0 \
    11 {a header receiver minimum below half is not wrong} header [list [point] [point]] \
        {0 {-0.1 0}} 0 \
    12 {a footer receiver minimum of exactly half has not crossed} footer [list [point] [point]] \
        {0 {0.9 1.8}} 0 \
    13 {a header receiver maximum of exactly half has not crossed} header [list [point] [point]] \
        {0 {0 0.9}} 0 \
    14 {a footer DC level of exactly half has not crossed} footer [list [point receiver 0.9] [point]] {} 0 \
    15 {a header DC level of exactly half has not crossed} header [list [point] [point receiver 0.9]] {} 0 \
] {
    test benches-8.$number $label -body {
        dict get [sleep::summarise [bench_data $kind $points $windows] $kind 1.8] wrong
    } -result $wrong
}

test benches-8.20 {rail_ratio takes the worst vector placed first} -body {
    set data [bench_data footer [list [point dut_vgnd 3e-12] [point dut_vgnd 1e-12] [point dut_vgnd 2e-12]]]
    set result [sleep::summarise $data footer 1.8]
    list [rounded [dict get $result rail_ratio]] [dict get $result rail_vector]
} -result {3 0}

test benches-8.21 {rail_ratio takes the worst vector placed last} -body {
    set data [bench_data footer [list [point dut_vgnd 1e-12] [point dut_vgnd 2e-12] [point dut_vgnd 3e-12]]]
    set result [sleep::summarise $data footer 1.8]
    list [rounded [dict get $result rail_ratio]] [dict get $result rail_vector]
} -result {3 2}

test benches-8.22 {static_ratio takes the worst vector placed first} -body {
    set data [bench_data footer [list [point dut_vpwr -3e-12] [point dut_vpwr -1e-12] [point dut_vpwr -2e-12]]]
    set result [sleep::summarise $data footer 1.8]
    list [rounded [dict get $result static_ratio]] [dict get $result static_vector]
} -result {3 0}

test benches-8.23 {static_ratio takes the worst vector placed last} -body {
    set data [bench_data footer [list [point dut_vpwr -1e-12] [point dut_vpwr -2e-12] [point dut_vpwr -3e-12]]]
    set result [sleep::summarise $data footer 1.8]
    list [rounded [dict get $result static_ratio]] [dict get $result static_vector]
} -result {3 2}

# Vector 0 is worst on VGND (4 times the twin), vector 1 on VPWR (5 times)
set rails [bench_data footer [list [point dut_vgnd 4e-12 dut_vpwr -2e-12] [point dut_vpwr -5e-12]]]

test benches-8.24 {a footer cell takes rail_ratio from the VGND current} -body {
    set result [sleep::summarise $rails footer 1.8]
    list [rounded [dict get $result rail_ratio]] [dict get $result rail_vector]
} -result {4 0}

test benches-8.25 {a header cell takes rail_ratio from the VPWR current} -body {
    set result [sleep::summarise $rails header 1.8]
    list [rounded [dict get $result rail_ratio]] [dict get $result rail_vector]
} -result {5 1}

# Vector 0 draws 4 times the twin through VPWR and VPB together, vector 1 twice through VPWR
test benches-8.26 {static_ratio adds the VPB current to the VPWR current} -body {
    set data [bench_data footer [list [point dut_vpb -3e-12] [point dut_vpwr -2e-12]]]
    set result [sleep::summarise $data footer 1.8]
    list [rounded [dict get $result static_ratio]] [dict get $result static_vector]
} -result {4 0}

# Mean -(-2.5e-9 + 0.1e-9) = 2.4 nA against -(-1.1e-9 + 0.3e-9) = 0.8 nA
test benches-8.27 {mean_ratio of the VPWR and VPB mean currents} -body {
    set result [sleep::summarise [bench_data footer [list [point] [point]]] footer 1.8]
    rounded [list [dict get $result mean_ratio] [dict get $result dut_mean] [dict get $result twin_mean]]
} -result {3 2.4e-09 8e-10}

test benches-8.28 {a twin mean current of zero fails} -body {
    sleep::summarise [bench_data footer [list [point]] {} {-2.5e-9 1e-10 -3e-10 3e-10}] footer 1.8
} -returnCodes error -match glob -result {mean VDD current: the kit twin's value * is not positive}

test benches-8.29 {a twin VGND current of zero fails in a footer cell} -body {
    sleep::summarise [bench_data footer [list [point] [point twin_vgnd 0]]] footer 1.8
} -returnCodes error -result {rail current in vector 1: the kit twin's value 0 is not positive}

test benches-8.30 {a twin VPWR current of zero fails in a header cell} -body {
    sleep::summarise [bench_data header [list [point twin_vpwr 0]]] header 1.8
} -returnCodes error -result {rail current in vector 0: the kit twin's value 0 is not positive}

test benches-8.31 {a twin VPWR and VPB current of zero fails the static ratio} -body {
    sleep::summarise [bench_data footer [list [point twin_vpwr 0]]] footer 1.8
} -returnCodes error -result {VDD current in vector 0: the kit twin's value 0 is not positive}

# Vector generator

# Read a whole file as bytes
proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

test benches-9.1 {draw gives the same rows for the same seed} -body {
    set first [vectors::draw {A B} 50 20261219]
    set second [vectors::draw {A B} 50 20261219]
    list [llength $first] [llength [lindex $first 0]] [expr {$first eq $second}]
} -result {50 2 1}

test benches-9.2 {draw gives other rows for another seed} -body {
    set first [vectors::draw {A B} 50 20261219]
    set second [vectors::draw {A B} 50 20261220]
    expr {$first eq $second}
} -result 0

# Cells with committed vector sets, by short name
set bench_cells {inv_f_1 nand2_f_1 a21oi_f_1 nor2_h_1 o21ai_h_1}

foreach short $bench_cells {
    test benches-9.3-$short "write reproduces the committed vector set of cvg_$short" -body {
        set path [file join $output vectors sleep_$short.sp]
        vectors::write cvg_$short $path
        expr {[read_bytes $path] eq [read_bytes [file join $cases vectors sleep_$short.sp]]}
    } -result 1
}

foreach short $bench_cells {
    test benches-9.4-$short "write_sweep reproduces the committed sweep set of cvg_$short" -body {
        set path [file join $output vectors sweep_$short.sp]
        vectors::write_sweep cvg_$short $path
        expr {[read_bytes $path] eq [read_bytes [file join $cases vectors sweep_$short.sp]]}
    } -result 1
}

# List the input states that a sleep vector set leaves out
proc missing_states {path inputs} {
    set seen [lsort -unique [sleep::vectors $path $inputs]]
    set count [llength $inputs]
    set missing {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set bits {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {($state >> $bit) & 1}]
        }
        if {$bits ni $seen} {
            lappend missing $bits
        }
    }
    return $missing
}

foreach short $bench_cells {
    test benches-9.5-$short "the sleep vectors of cvg_$short hold every input state" -body {
        missing_states [file join $cases vectors sleep_$short.sp] [cvg_cell cvg_$short inputs]
    } -result {}
}

test benches-9.6 {a vector set without one state names that state} -body {
    set rows [sleep::vectors [file join $cases vectors sleep_a21oi_f_1.sp] {A1 A2 B1}]
    set lines [list "* vector A1 A2 B1"]
    set index 0
    foreach row [lsearch -all -inline -not -exact $rows {0 0 1}] {
        lappend lines [format "* %6d %s" $index [join $row { }]]
        incr index
    }
    set path [file join $output sleep_lacking.sp]
    write_text $path "[join $lines \n]\n"
    missing_states $path {A1 A2 B1}
} -result {{0 0 1}}

# A changes at vectors 2 and 4, B at vector 3, 20 ns apart with 0.1 ns edges
test benches-9.10 {the PWL source has a point pair at each change} -body {
    set rows {{0 1} {0 1} {1 1} {1 0} {0 0}}
    list [vectors::pwl A 0 $rows] [vectors::pwl B 1 $rows]
} -result {{Va a 0 dc 0 pwl( 0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 100n 0 )} {Vb b 0 dc 0 pwl( 0 {vdd} 60n {vdd} 60.1n 0 100n 0 )}}

test benches-9.11 {an input that never changes holds its level} -body {
    vectors::pwl A 0 {1 1 1}
} -result {Va a 0 dc 0 pwl( 0 {vdd} 60n {vdd} )}

# Test runner

test benches-10.1 {the runner counts a skipped test as a failure and exits non-zero} -setup {
    set runner [scratch_folder benches_runner]
    file copy [file join $root tests all.tcl] [file join $root tests common.tcl] $runner
    write_text [file join $runner skipped.test] [join {
        {source [file join [file dirname [file normalize [info script]]] common.tcl]}
        {test skipped-1.1 {a test behind an unset constraint} -constraints notSet -body {} -result {}}
        cleanupTests
    } \n]\n
} -body {
    lassign [run_script [file join $runner all.tcl]] code message
    set lines [split $message \n]
    list $code [expr {"==== skipped.test skipped 1 tests, counted as failures" in $lines}] \
        [expr {"0 passed, 1 failed" in $lines}]
} -cleanup {
    file delete -force $runner
} -result {1 1 1}

# Printed figures of canned runs of cvg_nand2_f_1
set saved_run [array get env SIGNOFF_*]
set saved_kits [list $figures::kit_folder $sleep::vector_folder]
set netlist [file join $folder netlist_nand2.spice]
set reference [file join $folder sky130_fd_sc_hd__nand2_1.spice]

# Point a bench at a run folder and the canned netlists
proc enter_run {run} {
    global env folder netlist
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env [list SIGNOFF_DIR $run SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8]
    set figures::kit_folder $folder
    set sleep::vector_folder $folder
}

# Restore the environment and the folders
proc leave_run {} {
    global env saved_run saved_kits
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved_run
    lassign $saved_kits figures::kit_folder sleep::vector_folder
}

# Copy a canned FO4 run folder, since the bench writes its schematic run into it
proc fo4_run {name {deck {}}} {
    global folder output
    set run [file join $output $name]
    file delete -force $run
    file copy [file join $folder fo4_nand2_f_1] $run
    if {$deck ne ""} {
        write_text [file join $run run.sp] $deck
    }
    return $run
}

# Footer, 1.8 V: vector 1 swings to 0.5 V, so one vector is wrong. The mean VDD
# currents are 2.4 nA and 0.8 nA. Rail ratios 3/15, 6/10, 2/10 put the worst at
# vector 1; VDD ratios 5/20, 10/20, 3/4 put it at vector 2.
test benches-11.1 {the sleep bench prints each figure once from a canned run} -setup {
    enter_run [file join $folder sleep_nand2_f_1]
} -body {
    sleep::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -match glob -output [join [list \
    "sleep: cvg_nand2_f_1 and sky130_fd_sc_hd__nand2_1 are both extracted;\
        sky130_fd_sc_hd__nand2_1 is $reference" \
    "sleep: worst rail vector 1, inputs {1 0}: dut_vpwr -9e-15 dut_vpb -1e-15 dut_vgnd 6e-15\
        dut_vnb 4e-15 twin_vpwr -2e-14 twin_vpb 0.0 twin_vgnd 1e-14 twin_vnb 1e-14 receiver 1.8" \
    "sleep: worst static vector 2, inputs {1 1}: dut_vpwr -3e-15 dut_vpb 0.0 dut_vgnd 2e-15\
        dut_vnb 1e-15 twin_vpwr -4e-15 twin_vpb 0.0 twin_vgnd 1e-14 twin_vnb 0.0 receiver 1.8" \
    "wrong = 1" \
    "mean_ratio = 3" \
    "rail_ratio = 0.6" \
    "static_ratio = 0.75" \
    "mean_na = 2.4" \
    "kit_mean_na = 0.8" \
    ""] \n]

foreach {number name message} {
    2 SIGNOFF_VDD {SIGNOFF_VDD is not set}
    3 SIGNOFF_NETLIST {SIGNOFF_NETLIST is not set}
    4 SIGNOFF_DIR {SIGNOFF_DIR does not name the run folder}
} {
    test benches-11.$number "the sleep bench fails without $name" -setup {
        enter_run [file join $folder sleep_nand2_f_1]
        unset env($name)
    } -body {
        sleep::main cvg_nand2_f_1
    } -cleanup {
        leave_run
    } -returnCodes error -result $message
}

test benches-11.5 {the sleep bench fails on a run folder without sleep.txt} -setup {
    enter_run [file join $folder fo4_nand2_f_1]
} -body {
    sleep::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -returnCodes error -match glob -result {no measurement file */fo4_nand2_f_1/sleep.txt}

# Write a reference whose twin has one junction area changed
proc changed_reference {} {
    global folder output
    set kits [file join $output changed_kits]
    file mkdir $kits
    set text [read_text [file join $folder sky130_fd_sc_hd__nand2_1.spice]]
    if {[regsub {(X0 VPWR A Y VPB \S+ )ad=\S+} $text {\1ad=0.5} text] != 1} {
        error "no device line to change"
    }
    write_text [file join $kits sky130_fd_sc_hd__nand2_1.spice] $text
    return $kits
}

test benches-11.6 {the sleep bench fails when the twin differs from the reference} -setup {
    enter_run [file join $folder sleep_nand2_f_1]
    set figures::kit_folder [changed_reference]
} -body {
    sleep::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -returnCodes error -match glob -result {the twin sky130_fd_sc_hd__nand2_1 in * differs from *}

# Drawn: cvg rise 200 ps from A, fall 160 ps from B; twin rise 145 ps from B, fall
# 110 ps from A, so kit_ratio is 360/255.
# The canned deck gives the schematic cvg rise 100 ps and fall 200 ps and the twin
# 100 ps both ways, so schematic_ratio is 0.5 and kit_ratio_schematic 300/200.
set fo4_printed [join [list \
    "fo4: cvg_nand2_f_1 and sky130_fd_sc_hd__nand2_1 are both extracted;\
        sky130_fd_sc_hd__nand2_1 is $reference" \
    "fo4: slowest rise from A, slowest fall from B" \
    "tplh_ps = 200" \
    "tphl_ps = 160" \
    "ratio = 1.25" \
    "kit_tplh_ps = 145" \
    "kit_tphl_ps = 110" \
    "kit_ratio = 1.41176" \
    "schematic_ratio = 0.5" \
    "kit_ratio_schematic = 1.5" \
    ""] \n]

test benches-11.10 {the FO4 bench prints each figure once from a canned run} -setup {
    enter_run [fo4_run fo4_printed]
} -body {
    fo4::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -match glob -output $fo4_printed

test benches-11.11 {a second FO4 run in one folder starts its schematic run afresh} -setup {
    enter_run [fo4_run fo4_again]
    set saved_threads [array get env OMP_NUM_THREADS]
    unset -nocomplain env(OMP_NUM_THREADS)
} -body {
    set here [pwd]
    fo4::main cvg_nand2_f_1
    fo4::main cvg_nand2_f_1
    set cells [read_text [file join $env(SIGNOFF_DIR) schematic schematic_cells.spice]]
    list [expr {[pwd] eq $here}] $env(OMP_NUM_THREADS) [lindex [split $cells \n] 0] \
        [regexp -all -inline -line {^\.subckt \S+} $cells] [regexp -all -line {^\.ends} $cells]
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS)
    array set env $saved_threads
    leave_run
} -match glob -output [string repeat $fo4_printed 2] -result [list 1 1 \
    {\* schematics of cvg_nand2_f_1 and sky130_fd_sc_hd__nand2_1} \
    {{.subckt cvg_nand2_f_1} {.subckt sky130_fd_sc_hd__nand2_1}} 2]

test benches-11.12 {the FO4 bench fails when the twin differs from the reference} -setup {
    enter_run [fo4_run fo4_changed]
    set figures::kit_folder [changed_reference]
} -body {
    fo4::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -returnCodes error -match glob -result {the twin sky130_fd_sc_hd__nand2_1 in * differs from *}

test benches-11.13 {the FO4 bench fails without PDK_ROOT} -setup {
    enter_run [fo4_run fo4_no_pdk]
    set saved_pdk [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    failure {fo4::main cvg_nand2_f_1}
} -cleanup {
    array set env $saved_pdk
    leave_run
} -result {PDK_ROOT is not set}

test benches-11.14 {the FO4 bench fails without SIGNOFF_NETLIST} -setup {
    enter_run [fo4_run fo4_no_netlist]
    unset env(SIGNOFF_NETLIST)
} -body {
    fo4::main cvg_nand2_f_1
} -cleanup {
    leave_run
} -returnCodes error -result {SIGNOFF_NETLIST is not set}

set canned_deck [read_text [file join $folder fo4_nand2_f_1 run.sp]]
foreach {number label deck} [list \
    15 twice [string map {".include cells.spice\n" ".include cells.spice\n.include cells.spice\n"} \
        $canned_deck] \
    16 never [string map {".include cells.spice\n" ""} $canned_deck] \
] {
    test benches-11.$number "a deck that includes cells.spice $label fails" -setup {
        enter_run [fo4_run fo4_$label $deck]
    } -body {
        list [expr {$deck ne $canned_deck}] [failure {fo4::main cvg_nand2_f_1}]
    } -cleanup {
        leave_run
    } -match glob -result {1 {run.sp does not include cells.spice exactly once}}
}

test benches-11.17 {a schematic run that writes no timings fails} -setup {
    enter_run [fo4_run fo4_silent [regsub -all -line {^echo .*$} $canned_deck {}]]
} -body {
    failure {fo4::main cvg_nand2_f_1}
} -cleanup {
    leave_run
} -match glob -result {no measurement file */fo4_silent/schematic/fo4.txt}

test benches-11.18 {a schematic run that ngspice refuses fails} -setup {
    enter_run [fo4_run fo4_refused [string map {".end\n" ".include no_such_file.spice\n.end\n"} \
        $canned_deck]]
} -body {
    failure {fo4::main cvg_nand2_f_1}
} -cleanup {
    leave_run
} -match glob -result {schematic run failed (*); see */fo4_refused/schematic/run.log}

# Command lines
foreach {number script} {20 sleep 21 fo4} {
    test benches-11.$number "the $script command without a cell exits with its usage" -body {
        list [first_line [run_script benches/$script.tcl]] \
            [first_line [run_script benches/$script.tcl cvg_nand2_f_1 cvg_inv_f_1]]
    } -result [lrepeat 2 [list 2 "usage: tclsh benches/$script.tcl CELL"]]
}

foreach {number script} {22 sleep 23 fo4} {
    test benches-11.$number "the $script command exits non-zero on an unknown cell" -setup {
        enter_run [fo4_run ${script}_unknown]
    } -body {
        first_line [run_script benches/$script.tcl cvg_nand9_f_1]
    } -cleanup {
        leave_run
    } -result [list 1 "$script: cells.tcl: unknown cell cvg_nand9_f_1"]
}

file delete -force $output
cleanupTests
