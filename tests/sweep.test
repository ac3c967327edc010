# Sleep-width sweep tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char corners.tcl]
source [file join $root benches sweep.tcl]

set folder [file join $cases sweep]
set output [scratch_folder sweep]

# Format numbers for comparison
proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# Write a copy of a case file with some lines changed
#
# Each change is a line number and its new text. An empty text blanks the line, and
# the number "end" adds a last line.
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

# Cell netlists in the form signoff extract writes
set nand2_netlist {* cvg_nand2_f_1, extracted by Magic
.subckt cvg_nand2_f_1 A B S VGND VNB VPB VPWR Y
X0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.26 ps=2.52 w=1 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
X2 stack B foot VNB sky130_fd_pr__nfet_01v8 ad=0.09805 pd=0.98 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 Y A stack VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.09805 ps=0.98 w=0.65 l=0.15
X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A B 4.525e-17
Cw30 Y foot 2.49e-18
.ends cvg_nand2_f_1
}

set nor2_netlist {* cvg_nor2_h_1, extracted by Magic
.subckt cvg_nor2_h_1 A B S_B VGND VNB VPB VPWR Y
X0 stack A head VPB sky130_fd_pr__pfet_01v8_hvt ad=0.495 pd=1.99 as=0.105 ps=1.21 w=1 l=0.15
X1 pull_a A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 Y A pull_a VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0441 ps=0.63 w=0.42 l=0.15
X3 Y B stack VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.495 ps=1.99 w=1 l=0.15
X4 pull_b B Y VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 VGND B pull_b VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X6 head S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15
Cw39 Y stack 3.531e-17
.ends cvg_nor2_h_1
}

# Replace one device line of a netlist by other lines
proc redrawn {text name lines} {
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            lappend result {*}$lines
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# Find, merge and rewrite the sleep device of a footer netlist
proc footer_sweep {text} {
    set parsed [sweep::parse $text cvg_nand2_f_1]
    set devices [dict get $parsed devices]
    set sleep [sweep::sleep_devices $devices S]
    set virtual [sweep::virtual_rail $sleep VGND nfet]
    set logic [sweep::logic_width $devices S $virtual nfet]
    set merged [sweep::merge $sleep $virtual]
    set line [lsearch -inline [split [sweep::rewrite $parsed $sleep $merged $virtual S VGND] \n] *sweep_width*]
    return [list $virtual $logic $line]
}

# The footer split in two fingers, the second drawn with its drain on VGND, and B in two
set fingers [redrawn [redrawn $nand2_netlist X4 {
    {X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.03 pd=0.5 as=0.06 ps=0.8 w=0.25 l=0.15}
    {X5 VGND S foot VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.7 as=0.02 ps=0.4 w=0.3 l=0.15}
}] X2 {
    {X2 stack B foot VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.5 as=0.03 ps=0.4 w=0.42 l=0.15}
    {X6 foot B stack VNB sky130_fd_pr__nfet_01v8 ad=0.03 pd=0.4 as=0.05 ps=0.5 w=0.3 l=0.15}
}]

# Netlist reading
test sweep-1.1 {a drawn footer is found, its logic device measured and its line rewritten} -body {
    footer_sweep $nand2_netlist
} -result {foot 0.42 {X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad={0.135*sweep_width} pd={1.64286*sweep_width} as={0.26*sweep_width} ps={3.2381*sweep_width} w={sweep_width} l=0.15}}

# Drain side: 0.03 + 0.02 um2 and 0.5 + 0.4 um over 0.55 um; source side 0.06 + 0.05, 0.8 + 0.7
test sweep-1.2 {fingers merge with each finger's drain and source kept apart and B summed} -body {
    footer_sweep $fingers
} -result {foot 0.72 {X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad={0.0909091*sweep_width} pd={1.63636*sweep_width} as={0.2*sweep_width} ps={2.72727*sweep_width} w={sweep_width} l=0.15}}

test sweep-1.3 {the rewritten netlist keeps every other line and drops the second finger} -body {
    set parsed [sweep::parse $fingers cvg_nand2_f_1]
    set sleep [sweep::sleep_devices [dict get $parsed devices] S]
    set text [sweep::rewrite $parsed $sleep [sweep::merge $sleep foot] foot S VGND]
    list [llength [split [string trim $text] \n]] [regexp -all -line {^X5 } $text] \
        [regexp -all -line {^X6 foot B stack } $text] [regexp -all -line {^\.ends} $text]
} -result {10 0 1 1}

test sweep-1.4 {a header's sleep device and logic device are found on the head node} -body {
    set parsed [sweep::parse $nor2_netlist cvg_nor2_h_1]
    set devices [dict get $parsed devices]
    set sleep [sweep::sleep_devices $devices S_B]
    set virtual [sweep::virtual_rail $sleep VPWR pfet]
    list $virtual [sweep::logic_width $devices S_B $virtual pfet] [dict get [sweep::merge $sleep $virtual] w]
} -result {head 1.0 1.0}

# Two gates on the foot node, the wider placed first and then last
foreach {number order lines} {
    5 first {{X2 stack B foot VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.8 l=0.15}
             {X7 other A foot VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15}}
    6 last {{X2 stack B foot VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15}
            {X7 other A foot VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.8 l=0.15}}
} {
    test sweep-1.$number "the widest logic device wins when placed $order" -body {
        lindex [footer_sweep [redrawn $nand2_netlist X2 $lines]] 1
    } -result 0.8
}

foreach {number label name lines pattern} {
    10 {sleep fingers on two foot nodes} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.03 pd=0.5 as=0.06 ps=0.8 w=0.25 l=0.15}
         {X5 foot2 S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.03 pd=0.5 as=0.06 ps=0.8 w=0.25 l=0.15}}
        {sleep devices join VGND to both foot and foot2}
    11 {a sleep device away from VGND} X4
        {{X4 foot S stack VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15}}
        {sleep device X4 does not touch VGND}
    12 {a pfet as footer} X4
        {{X4 foot S VGND VNB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15}}
        {sleep device X4 is sky130_fd_pr__pfet_01v8_hvt, no nfet}
    13 {a footer without ad} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15}}
        {device X4 has no ad; the sweep needs an extracted netlist}
    14 {a footer with a multiplier} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 m=2}}
        {sleep device X4 has m, which the sweep cannot scale}
    15 {fingers of two lengths} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.03 pd=0.5 as=0.06 ps=0.8 w=0.25 l=0.15}
         {X5 VGND S foot VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.7 as=0.02 ps=0.4 w=0.3 l=0.18}}
        {sleep device X5 differs from X4 in l}
    16 {a garbled width} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.4x2 l=0.15}}
        {w of device X4: "0.4x2" is not a number}
    17 {no sleep device} X4
        {{X4 foot A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15}}
        {no device has its gate on the sleep pin S}
    18 {no logic device on the foot node} X2
        {{X2 stack B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.09805 pd=0.98 as=0.0567 ps=0.69 w=0.42 l=0.15}}
        {no nfet in series with the sleep device on foot}
    19 {a device line cut short} X4
        {{X4 foot S VGND VNB}}
        {cvg_nand2_f_1: cannot read device line "X4 foot S VGND VNB"}
    20 {a size without a value} X4
        {{X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad= pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15}}
        {cvg_nand2_f_1: cannot read "ad=" in *}
} {
    test sweep-1.$number "a netlist with $label fails" -body {
        footer_sweep [redrawn $nand2_netlist $name $lines]
    } -returnCodes error -match glob -result $pattern
}

test sweep-1.21 {a netlist cut before .ends fails} -body {
    footer_sweep [string range $nand2_netlist 0 [string first "Cw30" $nand2_netlist]-1]
} -returnCodes error -result {no complete subcircuit cvg_nand2_f_1 in the netlist of cvg_nand2_f_1}

test sweep-1.22 {continuation lines are joined} -body {
    lindex [footer_sweep [string map {" w=0.42 l=0.15\nCw0" "\n+ w=0.42 l=0.15\nCw0"} $nand2_netlist]] 2
} -result {X4 foot S VGND VNB sky130_fd_pr__nfet_01v8 ad={0.135*sweep_width} pd={1.64286*sweep_width} as={0.26*sweep_width} ps={3.2381*sweep_width} w={sweep_width} l=0.15}

# Grid
test sweep-2.1 {the footer grid runs from 0.42 um to four times 0.42 um} -body {
    sweep::grid 0.42 1.68 8
} -result {0.4200 0.5120 0.6241 0.7608 0.9274 1.1306 1.3782 1.6800}

test sweep-2.2 {the header grid runs from 0.42 um to four times 1 um} -body {
    sweep::grid 0.42 4.0 8
} -result {0.4200 0.5795 0.7997 1.1034 1.5225 2.1009 2.8989 4.0000}

foreach {number least greatest count} {3 0.42 0.42 8 4 0.42 0.3 8 5 0.42 1.68 1 6 0 1.68 8} {
    test sweep-2.$number "a grid of $count widths from $least um to $greatest um fails" -body {
        sweep::grid $least $greatest $count
    } -returnCodes error -result "no grid of $count widths from $least um to $greatest um"
}

# Least value
foreach {number label values result} {
    1 {unequal values falling} {0.42 3 0.6 2 0.8 1} {0.8 1}
    2 {unequal values rising} {0.42 1 0.6 2 0.8 3} {0.42 1}
    3 {a minimum inside} {0.42 3 0.6 1 0.8 2} {0.6 1}
    4 {a tie, which gives the narrower width} {0.42 2 0.6 1 0.8 1} {0.6 1}
    5 {a tie at both ends} {0.42 1 0.6 2 0.8 1} {0.42 1}
    6 {one value} {0.42 5e-13} {0.42 5e-13}
} {
    test sweep-3.$number "least of $label" -body {
        sweep::least $values
    } -result $result
}

test sweep-3.7 {least of nothing fails} -body {
    sweep::least {}
} -returnCodes error -result {nothing to take the least of}

foreach {number value} {8 nan 9 {} 10 1.2.3} {
    test sweep-3.$number "least of a garbled value \"$value\" fails" -body {
        sweep::least [list 0.42 1 0.6 $value]
    } -returnCodes error -result "\"$value\" at 0.6 is not a number"
}

# Delay selection, 10% over the widest width's 100 ps
set delays {0.42 130e-12 0.6 110.01e-12 0.8 109.99e-12 1.0 100e-12}

test sweep-4.1 {a delay just inside 10% is kept and one just past it is not} -body {
    dict keys [sweep::fast_enough $delays 0.10]
} -result {0.8 1.0}

test sweep-4.2 {a narrower width faster than the widest is kept} -body {
    dict keys [sweep::fast_enough {0.42 130e-12 0.6 99e-12 1.0 100e-12} 0.10]
} -result {0.6 1.0}

foreach {number label energies width} {
    3 {energy falling with width} {0.42 4 0.6 3 0.8 2 1.0 1} 1.0
    4 {energy rising with width} {0.42 1 0.6 2 0.8 3 1.0 4} 0.8
    5 {a tie in energy} {0.42 1 0.6 2 0.8 3 1.0 3} 0.8
    6 {the least energy among slow widths} {0.42 1 0.6 1 0.8 5 1.0 4} 1.0
} {
    test sweep-4.$number "width_delay takes the least energy within 10%, $label" -body {
        sweep::width_delay $energies $delays 0.10
    } -result $width
}

test sweep-4.7 {a width without a delay fails} -body {
    sweep::width_delay {0.42 1 0.6 2 0.8 3 1.0 4} {0.42 130e-12 0.8 109.99e-12 1.0 100e-12} 0.10
} -returnCodes error -result {energies at {0.42 0.6 0.8 1.0} but delays at {0.42 0.8 1.0}}

foreach {number value} {8 nan 9 {} 10 -1e-10 11 0} {
    test sweep-4.$number "a delay of \"$value\" fails" -body {
        sweep::fast_enough [list 0.42 130e-12 0.6 $value 1.0 100e-12] 0.10
    } -returnCodes error -result "delay \"$value\" at 0.6 is not a positive number"
}

test sweep-4.12 {no delays fail} -body {
    sweep::fast_enough {} 0.10
} -returnCodes error -result {no delays to compare}

# FO4 delay
test sweep-5.1 {fo4 takes the slowest rise from A and the slowest fall from B} -body {
    rounded [sweep::fo4 {A {2.05e-10 1.6e-10} B {2e-10 1.68e-10}}]
} -result {2.05e-10 1.68e-10 1.865e-10}

test sweep-5.2 {fo4 takes the slowest rise from B and the slowest fall from A} -body {
    rounded [sweep::fo4 {A {2e-10 1.68e-10} B {2.05e-10 1.6e-10}}]
} -result {2.05e-10 1.68e-10 1.865e-10}

# Wake-up excursion
test sweep-5.3 {a footer's receiver moves down from the supply, worst vector last} -body {
    rounded [sweep::excursion {3 {0.36 1.95 1.8 0} 7 {0.1 1.94 1.79 0}} footer 1.8]
} -result {7 1.7}

test sweep-5.4 {a footer's receiver moves down from the supply, worst vector first} -body {
    rounded [sweep::excursion {3 {0.1 1.95 1.8 0} 7 {0.36 1.94 1.79 0}} footer 1.8]
} -result {3 1.7}

test sweep-5.5 {a header's receiver moves up from ground} -body {
    list [rounded [sweep::excursion {3 {-0.1 1.2 0 1.8} 7 {0 1.5 0.01 1.8}} header 1.8]] \
        [rounded [sweep::excursion {3 {-0.1 1.5 0 1.8} 7 {0 1.2 0.01 1.8}} header 1.8]]
} -result {{7 1.5} {3 1.5}}

test sweep-5.6 {a footer's receiver that settles away from 1 fails} -body {
    sweep::excursion {3 {0.1 1.95 1.0 0}} footer 1.8
} -returnCodes error -result {the receiver settled at 1.0 V after the wake-up in vector 3}

test sweep-5.7 {a header's receiver that settles away from 0 fails} -body {
    sweep::excursion {3 {0 1.5 0.19 1.8}} header 1.8
} -returnCodes error -result {the receiver settled at 0.19 V after the wake-up in vector 3}

# Cell functions and wake-up vectors
test sweep-6.1 {logic evaluates the functions of the cells} -body {
    list [sweep::logic {!(A&B)} {A 1 B 1}] [sweep::logic {!(A&B)} {A 0 B 1}] \
        [sweep::logic {!(A|B)} {A 0 B 0}] [sweep::logic {!((A1&A2)|B1)} {A1 1 A2 0 B1 0}] \
        [sweep::logic {A^B} {A 1 B 0}]
} -result {0 1 1 1 1}

test sweep-6.2 {a function with an unknown name fails} -body {
    sweep::logic {!(A&C)} {A 1 B 1}
} -returnCodes error -result {cannot evaluate "!(A&C)" with {A 1 B 1}}

test sweep-6.3 {side inputs sensitize the timed input} -body {
    list [sweep::sensitizing cvg_nand2_f_1 A] [sweep::sensitizing cvg_nor2_h_1 B] \
        [sweep::sensitizing cvg_a21oi_f_1 A1] [sweep::sensitizing cvg_inv_f_1 A] \
        [sweep::sensitizing cvg_a21oi_f_1 B1] [sweep::sensitizing cvg_xor2_f_1 A]
} -result {{{B 1} 1} {{A 0} 1} {{A2 1 B1 0} 1} {{} 1} {{A1 1 A2 0} 1} {{B 0} 0}}

test sweep-6.10 {side levels that hold the output still fail} -setup {
    set saved $cvg_cells
    dict set cvg_cells cvg_nand2_f_1 sides {A {B 0} B {A 1}}
} -body {
    sweep::sensitizing cvg_nand2_f_1 A
} -cleanup {
    set cvg_cells $saved
} -returnCodes error -result {cvg_nand2_f_1: the side levels {B 0} hold the output still against A}

# Footer: S rises in vectors 1, 3 and 6, and the cell settles to 0 in 1 and 6
test sweep-6.4 {a footer wakes with its receiver held where S rises and Y settles to 0} -body {
    sweep::wakeups {{1 1 0} {1 1 1} {0 1 0} {0 1 1} {1 1 1} {1 1 0} {1 1 1}} footer {A B} {!(A&B)}
} -result {1 6}

# Header: S_B falls in vectors 1, 3 and 5, and the cell settles to 1 in 1 and 5
test sweep-6.5 {a header wakes with its receiver held where S_B falls and Y settles to 1} -body {
    sweep::wakeups {{0 0 1} {0 0 0} {1 0 1} {1 0 0} {0 0 1} {0 0 0}} header {A B} {!(A|B)}
} -result {1 5}

test sweep-6.6 {a vector set without a held wake-up fails} -body {
    sweep::wakeups {{1 1 1} {0 1 0} {0 1 1}} footer {A B} {!(A&B)}
} -returnCodes error -result {the vector set has no wake-up with the receiver held}

test sweep-6.7 {toggles counts every change of the sleep pin} -body {
    list [sweep::toggles {{1 0} {1 1} {0 1} {0 0} {1 1}}] [sweep::toggles {{1 1} {0 1}}]
} -result {3 0}

test sweep-6.8 {data_held keeps the wake-ups whose data inputs stay} -body {
    sweep::data_held {{1 1 0} {1 1 1} {0 1 0} {1 1 1} {1 1 0} {1 1 1}} {1 3 5}
} -result {1 5}

test sweep-6.9 {the committed sweep sets have held wake-ups} -body {
    lmap cell {cvg_inv_f_1 cvg_nand2_f_1 cvg_nor2_h_1} {
        set pin [cvg_cell $cell sleep]
        set inputs [cvg_cell $cell inputs]
        set rows [sleep::vectors [file join $cases vectors sweep_[string range $cell 4 end].sp] \
            [concat $inputs $pin]]
        list [llength $rows] [expr {[llength [sweep::wakeups $rows [cvg_cell $cell kind] \
            $inputs [cvg_cell $cell function]]] > 10}] [expr {[sweep::toggles $rows] > 50}]
    }
} -result {{200 1 1} {200 1 1} {200 1 1}}

# Measurement reader
set raw_good [file join $folder raw_good.txt]
set raw_rows [lrepeat 8 {0 0 0}]
lset raw_rows 3 {1 1 1}
lset raw_rows 7 {1 1 1}

# Read a raw file of two grid points with the wake-ups 3 and 7
proc read_raw {path} {
    global raw_rows
    sweep::measurements $path 2 {A B} $raw_rows {3 7} 1.8
}

test sweep-7.1 {a good raw file reads into energies, windows and delays} -body {
    set data [read_raw $raw_good]
    list [rounded [dict get $data energy 1]] [rounded [dict get $data windows 0 7]] \
        [rounded [dict get $data delays 1 B]]
} -result {{-2.41385e-13 7.01586e-16 -2.78475e-13 -4.50871e-13 1.7955e-13 4e-06} {0.100719 1.93705 1.8 1.80513e-08} {1.97677e-10 1.60871e-10}}

foreach {number label changes pattern} {
    2 {a missing energy line} {4 {}} {raw_energy.txt: no energy at point 1}
    3 {a missing window line} {3 {}} {raw_window.txt: no window of vector 7 at point 0}
    4 {a missing delay line} {10 {}} {raw_delay.txt: no delay from B at point 1}
    5 {a last line cut short} {10 {delay 1 B 1.97677E-10}}
        {raw_cut.txt line 10: a delay line needs the point, the input and two delays}
    6 {the delays cut off} {7 {} 8 {} 9 {} 10 {}} {raw_truncated.txt: no delay from A at point 0}
    7 {a garbled energy} {1 {energy 0 -2.39354E-1e3 7.01798E-16 -2.82854E-13 -4.40114E-13 1.5734E-13 4E-06}}
        {raw_garbled.txt line 1: "-2.39354E-1e3" is not a number}
    8 {a NaN delay} {7 {delay 0 A nan 1.604E-10}} {raw_nan.txt line 7: "nan" is not a number}
    9 {an energy line twice} {end {energy 0 -2.39354E-13 7.01798E-16 -2.82854E-13 -4.40114E-13 1.5734E-13 4E-06}}
        {raw_twice.txt line 11: energy of point 0 appears twice}
    10 {a point past the grid} {4 {energy 2 -2.41385E-13 7.01586E-16 -2.78475E-13 -4.50871E-13 1.7955E-13 4E-06}}
        {raw_point.txt line 4: "2" is not a grid point below 2}
    11 {an unknown line kind} {end {tran 0 1.8}} {raw_kind.txt line 11: cannot read "tran 0 1.8"}
    12 {a window of a vector that is no wake-up} {3 {window 0 4 0.100719 1.93705 1.8 1.80513E-08 1.8 1.8 1.8}}
        {raw_vector.txt line 3: "4" is not a wake-up vector}
    13 {inputs that disagree with the vector set} {2 {window 0 3 0.363789 1.95066 1.8 1.80513E-08 0.02 1.8 1.8}}
        {raw_inputs.txt line 2: vector 3 had inputs {0 1 1}, the vector set gives {1 1 1}}
    14 {an input at neither rail} {2 {window 0 3 0.363789 1.95066 1.8 1.80513E-08 0.9 1.8 1.8}}
        {raw_rail.txt line 2: input at 0.9 V is at neither rail}
    15 {a settled level outside its window} {2 {window 0 3 0.363789 1.7 1.8 1.80513E-08 1.8 1.8 1.8}}
        {raw_window_end.txt line 2: the receiver's settled level lies outside its window}
    16 {a negative delay} {8 {delay 0 B -2.0456E-10 1.67803E-10}}
        {raw_negative.txt line 8: delay -2.0456E-10 is not positive}
    17 {an unknown input} {8 {delay 0 C 2.0456E-10 1.67803E-10}} {raw_input.txt line 8: unknown input "C"}
    18 {a window line of the wrong length} {2 {window 0 3 0.363789 1.95066 1.8 1.80513E-08 1.8 1.8}}
        {raw_short.txt line 2: a window line needs the point, the vector, two voltages and 5 settled levels}
    19 {a window twice} {end {window 1 7 0.277393 1.92515 1.8 1.68286E-08 1.8 1.8 1.8}}
        {raw_window_twice.txt line 11: vector 7 of point 1 appears twice}
    20 {an energy line of the wrong length} {1 {energy 0 -2.39354E-13 7.01798E-16 -2.82854E-13 -4.40114E-13 1.5734E-13}}
        {raw_energy_short.txt line 1: an energy line needs the point and six numbers}
} {
    # Take the case file name from the message
    regexp {^[^ :]+} $pattern name
    test sweep-7.$number "a raw file with $label fails" -body {
        read_raw [variant raw_good.txt $name $changes]
    } -returnCodes error -result $pattern
}

test sweep-7.21 {a missing raw file fails} -body {
    set path [file join $output none.txt]
    expr {[failure {read_raw $path}] eq "no measurement file $path"}
} -result 1

test sweep-7.22 {an empty raw file fails} -body {
    set path [file join $output empty.txt]
    write_text $path ""
    read_raw $path
} -returnCodes error -result {empty.txt: no energy at point 0}

# Figures
#
# Each grid point draws the given energy in J from the cell's VPWR at 1.8 V and has
# the given mean FO4 delay; the receiver dips to 0.1 V in vector 3.
proc sweep_data {energies delays} {
    set data [dict create energy {} windows {} delays {}]
    set point 0
    foreach energy $energies delay $delays {
        dict set data energy $point [list [expr {-$energy / 1.8}] 0 0 0 1.8e-13 4e-6]
        dict set data windows $point 3 {0.1 1.95 1.8 0}
        dict set data delays $point A [list $delay $delay]
        incr point
    }
    return $data
}

set grid {0.4200 0.6000 0.8000 1.0000}

foreach {number label energies width end top} {
    1 {a minimum at the least width} {1e-12 2e-12 3e-12 4e-12} 0.4200 1 0
    2 {a minimum at the greatest width} {4e-12 3e-12 2e-12 1e-12} 1.0000 0 1
    3 {a minimum inside the grid} {3e-12 1e-12 2e-12 4e-12} 0.6000 0 0
    4 {a tie at the least width} {1e-12 1e-12 2e-12 3e-12} 0.4200 1 0
} {
    test sweep-8.$number "summarise reports $label" -body {
        set result [sweep::summarise [sweep_data $energies {130e-12 120e-12 105e-12 100e-12}] \
            $grid footer 1.8 100]
        list [dict get $result width] [dict get $result at_grid_end] [dict get $result at_top] \
            [rounded [dict get $result energy]]
    } -result [list $width $end $top [lindex [lsort -real $energies] 0]]
}

test sweep-8.5 {summarise takes width_delay within 10% of the widest point} -body {
    set result [sweep::summarise [sweep_data {1e-12 2e-12 3e-12 4e-12} {130e-12 110.01e-12 109.99e-12 100e-12}] \
        $grid footer 1.8 100]
    dict get $result width_delay
} -result 0.8000

# 100 toggles of 1.8 V carrying 180 fC is 1 fF on the pin
test sweep-8.6 {summarise gives the table of every width} -body {
    set result [sweep::summarise [sweep_data {1e-12 2e-12 3e-12 4e-12} {130e-12 120e-12 105e-12 100e-12}] \
        $grid footer 1.8 100]
    set row [lindex [dict get $result table] 1]
    list [llength [dict get $result table]] [dict get $row width] \
        [rounded [list [dict get $row energy] [dict get $row fo4] [dict get $row excursion] [dict get $row pin]]]
} -result {4 0.6000 {2e-12 1.2e-10 1.7 1e-15}}

test sweep-8.7 {a grid point that drew no energy fails} -body {
    sweep::summarise [sweep_data {1e-12 0 3e-12 4e-12} {130e-12 120e-12 105e-12 100e-12}] $grid footer 1.8 100
} -returnCodes error -result {the sweep drew no energy at 0.6000 um}

test sweep-8.8 {the table file has a line per width} -body {
    set result [sweep::summarise [sweep_data {1e-12 2e-12 3e-12 4e-12} {130e-12 120e-12 105e-12 100e-12}] \
        $grid footer 1.8 100]
    set path [file join $output sweep.txt]
    sweep::write_table $path "test table" [dict get $result table]
    set lines [split [string trim [read_text $path]] \n]
    list [llength $lines] [lindex $lines 0] [lrange [lindex $lines 3] 0 2]
} -result {7 {# test table} {0.4200 1000.0000 130.00}}

test sweep-8.9 {the excursion over wake-ups with data held is taken apart} -body {
    set data [sweep_data {1e-12 2e-12} {110e-12 100e-12}]
    dict set data windows 0 5 {0.9 1.9 1.8 0}
    dict set data windows 1 5 {1.2 1.9 1.8 0}
    set result [sweep::summarise $data {0.4200 0.6000} footer 1.8 100 {5}]
    set without [sweep::summarise $data {0.4200 0.6000} footer 1.8 100]
    lmap row [concat [dict get $result table] [dict get $without table]] {
        set held [dict get $row held]
        list [rounded [dict get $row excursion]] [dict get $row vector] \
            [expr {$held eq "" ? "" : [rounded $held]}]
    }
} -result {{1.7 3 0.9} {1.7 3 0.6} {1.7 3 {}} {1.7 3 {}}}

# Decks
set setup [dict create cell cvg_nand2_f_1 kind footer pin S inputs {A B} output Y \
    receiver sky130_fd_sc_hd__nand2_1 header header.spice netlist swept_cell.spice \
    kit_netlists {inv_1.spice nand2_1.spice} ports {A B S VGND VNB VPB VPWR Y} \
    driver_ports {A VGND VNB VPB VPWR Y} receiver_ports {A B VGND VNB VPB VPWR Y} \
    vector_path sweep_nand2_f_1.sp edges {A {fall rise} B {fall rise}} windows {3 7}]

test sweep-9.1 {the chain deck has three stages and their loads for each data input} -body {
    set lines [split [sweep::chain_deck $setup {0.42 0.84}] \n]
    list [llength [lsearch -all -regexp $lines {^x}]] \
        [lsearch -inline $lines {xb2 *}] [lsearch -inline $lines {xb1_1 *}] [lsearch -inline $lines {xa3_4 *}] \
        [lsearch -inline $lines {.param*}]
} -result {26 {xb2 chain_vdd b1 chain_vdd 0 0 chain_vdd chain_vdd b2 cvg_nand2_f_1} {xb1_1 b1 chain_vdd chain_vdd 0 0 chain_vdd chain_vdd b1_1 cvg_nand2_f_1} {xa3_4 a3 chain_vdd chain_vdd 0 0 chain_vdd chain_vdd a3_4 cvg_nand2_f_1} {.param sweep_width=0.42}}

test sweep-9.2 {a header chain holds S_B and the side input at 0} -body {
    set header [dict merge $setup {cell cvg_nor2_h_1 kind header pin S_B ports {A B S_B VGND VNB VPB VPWR Y}}]
    lsearch -inline [split [sweep::chain_deck $header {0.42}] \n] {xa2 *}
} -result {xa2 a1 0 0 0 0 chain_vdd chain_vdd a2 cvg_nor2_h_1}

test sweep-9.3 {the session steps every width and measures every wake-up window} -body {
    set text [sweep::energy_deck $setup {0.42 0.84 1.68}]
    set lines [split $text \n]
    list [llength [lsearch -all $lines {alterparam *}]] [llength [lsearch -all $lines {meas tran low *}]] \
        [llength [lsearch -all $lines {echo "delay *}]] [lsearch -inline $lines .option*] \
        [lsearch -inline $lines {xcell *}] [lsearch -inline $lines {xreceiver *}] \
        [lsearch -inline $lines {xdriver *}] [lsearch -inline $lines {meas tran low * from=6e-08 *}]
} -result {6 6 6 {.option maxord=1} {xcell a b sleep_pin cell_vgnd cell_vnb cell_vpb cell_vpwr y cvg_nand2_f_1} {xreceiver y sleep receiver_vgnd receiver_vgnd receiver_vpwr receiver_vpwr r sky130_fd_sc_hd__nand2_1} {xdriver sleep_in driver_vgnd driver_vgnd driver_vpwr driver_vpwr sleep sky130_fd_sc_hd__inv_1} {meas tran low min v(r) from=6e-08 to=8e-08 > /dev/null}}

test sweep-9.4 {a port without a node fails} -body {
    chain::place xcell {A B S VGND VNB VPB VPWR Y} {A a B b} cvg_nand2_f_1
} -returnCodes error -result {no node for port S of cvg_nand2_f_1}

# Command and its inputs

set saved_env [array get env SIGNOFF_*]
set saved_kits $figures::kit_folder

test sweep-10.1 {the command without a cell exits with its usage} -body {
    first_line [run_script benches/sweep.tcl]
} -result {2 {usage: tclsh benches/sweep.tcl CELL}}

test sweep-10.2 {the command outside a bench run exits non-zero} -setup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    first_line [run_script benches/sweep.tcl cvg_nand2_f_1]
} -cleanup {
    array set env $saved_env
} -result {1 {sweep: SIGNOFF_DIR does not name the run folder}}

test sweep-10.3 {the command without a header exits non-zero} -setup {
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set env(SIGNOFF_DIR) $output
} -body {
    first_line [run_script benches/sweep.tcl cvg_nand2_f_1]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved_env
} -result {1 {sweep: SIGNOFF_HEADER is not set}}

test sweep-10.4 {a missing kit netlist fails} -setup {
    set figures::kit_folder [file join $output no_kits]
    set netlist [file join $output nand2.spice]
    write_text $netlist $nand2_netlist
} -body {
    failure {sweep::prepare cvg_nand2_f_1 $output $netlist $netlist}
} -cleanup {
    set figures::kit_folder $saved_kits
} -match glob -result {no */no_kits/sky130_fd_sc_hd__inv_1.spice; make extracts the kit cells}

test sweep-10.5 {a kit netlist without junction areas fails} -setup {
    set kits [file join $output schematic_kits]
    file mkdir $kits
    write_text [file join $kits sky130_fd_sc_hd__inv_1.spice] [join {
        {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y}
        {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}
        {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}
        .ends
    } \n]\n
    set figures::kit_folder $kits
    set netlist [file join $output nand2.spice]
    write_text $netlist $nand2_netlist
} -body {
    failure {sweep::prepare cvg_nand2_f_1 $output $netlist $netlist}
} -cleanup {
    set figures::kit_folder $saved_kits
} -match glob -result {*/schematic_kits/sky130_fd_sc_hd__inv_1.spice is not an extracted netlist}

test sweep-10.6 {a missing cell netlist fails} -body {
    set path [file join $output none.spice]
    expr {[failure {sweep::prepare cvg_nand2_f_1 $output $path $path}] eq "no file $path"}
} -result 1

test sweep-10.7 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) [file join $output no_tools]
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    sweep::run $output none.sp
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result {ngspice is not on PATH}

test sweep-10.8 {an ngspice error fails the run} -setup {
    require_tool ngspice
    write_text [file join $output broken.sp] [join {
        {* broken deck}
        {V1 a 0 1}
        {R1 a 0 1k}
        .control
        {op}
        {meas dc nothing find v(nowhere) at=0}
        {echo "value $&nothing"}
        .endc
        .end
    } \n]\n
} -body {
    failure {sweep::run $output broken.sp}
} -match glob -result {ngspice reported "*"; see *sweep.log}

# Kit cells in the form signoff extract writes
set extracted_kits [file join $output extracted_kits]
file mkdir $extracted_kits
write_text [file join $extracted_kits sky130_fd_sc_hd__inv_1.spice] [join {
    {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y}
    {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15}
    {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15}
    .ends
} \n]\n
write_text [file join $extracted_kits sky130_fd_sc_hd__nand2_1.spice] [join {
    {.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y}
    {X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15}
    {X1 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15}
    {X2 mid B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15}
    {X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15}
    .ends
} \n]\n
write_text [file join $extracted_kits sky130_fd_sc_hd__nor2_1.spice] [join {
    {.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y}
    {X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15}
    {X1 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15}
    {X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15}
    {X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15}
    .ends
} \n]\n

# The grid spans eight widths from 0.42 um to four times the logic width
foreach {number cell text logic grid} [list \
    9 cvg_nand2_f_1 $nand2_netlist 0.42 {0.4200 0.5120 0.6241 0.7608 0.9274 1.1306 1.3782 1.6800} \
    10 cvg_nor2_h_1 $nor2_netlist 1.0 {0.4200 0.5795 0.7997 1.1034 1.5225 2.1009 2.8989 4.0000} \
] {
    test sweep-10.$number "the grid that prepare builds for $cell" -setup {
        set figures::kit_folder $extracted_kits
        set work [file join $output prepare_$cell]
        file mkdir $work
        set netlist [file join $work $cell.spice]
        write_text $netlist $text
    } -body {
        set setup [sweep::prepare $cell $work $netlist $netlist]
        list [dict get $setup logic] [dict get $setup grid]
    } -cleanup {
        set figures::kit_folder $saved_kits
    } -result [list $logic $grid]
}

# Hand check of the sweep's energy
#
# Every node of the sleep driver, the cell and the receiver is followed at switch
# level over the committed vectors: a node takes the rail that a path of conducting
# devices joins it to, with every gate at its settled level of the vector, and keeps
# its level from the vector before where no path reaches it. Each rise draws C V^2
# from the supply. C is every wiring capacitor on the node in the extracted netlists
# (to whichever net, counted as to ground), the gate capacitance Cox W L plus the
# overlaps cgso and cgdo times W of every device that the node drives, and the
# zero-bias junction capacitance of each diffusion on it. Leakage adds each cell's
# Liberty cell_leakage_power times the run time. Glitches, short-circuit current and
# coupling from the data inputs are left out, so the hand sum lies below the bench,
# at about 0.8 of it at tt. A tolerance of 30% keeps that and still fails half or
# twice the bench's energy.
set hand_cell cvg_nand2_f_1
set hand_corner tt_025C_1v80
set hand_tolerance 0.30
set kit_devices {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt}

# Read a number of a model card, taking a corner ratio sw_func_* as 1 at tt
proc kit_number {text name where} {
    if {![regexp "\\m$name = (\\S+)" $text -> value]} {
        error "$where: no $name"
    }
    if {[regexp {^\{([-+0-9.eE]+)[*/]sw_func_\w+\}$} $value -> number]} {
        set value $number
    } elseif {[regexp {^\{(sw_\w+)\}$} $value -> parameter]} {
        set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_fet_tt.spice]
        set pattern [format {\.param %s = \{([-+0-9.eE]+)\+} $parameter]
        if {![regexp $pattern [read_text $file] -> value]} {
            error "$where: no $parameter in $file"
        }
    }
    return [figures::number $value "$where: $name"]
}

# Read tox, overlap and junction capacitances of a kit device from its first model card
proc kit_device {model} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set text [read_text $path]
    set start [string first ".subckt  $model " $text]
    if {$start < 0} {
        set start [string first ".subckt $model " $text]
    }
    set card [string first ".model" $text $start]
    set end [string first ".model" $text [expr {$card + 6}]]
    if {$start < 0 || $card < 0 || $end < 0} {
        error "no model card of $model in $path"
    }
    set card [string range $text $card $end]
    set result [dict create]
    foreach name {toxe cgso cgdo cjs cjsws} {
        dict set result $name [kit_number $card $name $model]
    }
    return $result
}

# Add a capacitance to a node
proc add_capacitance {name node value} {
    upvar 1 $name capacitance
    set sum [expr {[dict exists $capacitance $node] ? [dict get $capacitance $node] : 0.0}]
    dict set capacitance $node [expr {$sum + $value}]
}

# Collect devices and node capacitances of placed cells, with nodes renamed to the bench's
proc hand_circuit {parts} {
    global kit_devices
    set devices {}
    set capacitance [dict create]
    dict for {family model} $kit_devices {
        set constants($family) [kit_device $model]
    }
    foreach {instance path name ports} $parts {
        if {![file isfile $path]} {
            error "no $path"
        }
        set text [regsub -all {\n\+} [read_text $path] " "]
        set parsed [sweep::parse $text $name]
        set map [dict create]
        foreach port [dict get $parsed ports] node $ports {
            dict set map $port $node
        }
        foreach line [dict get $parsed lines] {
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase c* [lindex $words 0]]} {
                continue
            }
            foreach net [lrange $words 1 2] {
                set node [expr {[dict exists $map $net] ? [dict get $map $net] : "$instance.$net"}]
                add_capacitance capacitance $node [lindex $words 3]
            }
        }
        foreach device [dict get $parsed devices] {
            set family ""
            dict for {key model} $kit_devices {
                if {[dict get $device model] eq $model} {
                    set family $key
                }
            }
            if {$family eq ""} {
                error "no constants for [dict get $device model]"
            }
            set nodes {}
            foreach terminal {gate drain source} {
                set net [dict get $device $terminal]
                lappend nodes [expr {[dict exists $map $net] ? [dict get $map $net] : "$instance.$net"}]
            }
            lassign $nodes gate drain source
            lappend devices [list $family $gate $drain $source]
            set width [expr {[sweep::size $device w] * 1e-6}]
            set length [expr {[sweep::size $device l] * 1e-6}]
            dict with constants($family) {
                set oxide [expr {3.9 * 8.854e-12 / $toxe}]
                set gate_capacitance [expr {$oxide * $width * $length + ($cgso + $cgdo) * $width}]
                add_capacitance capacitance $gate $gate_capacitance
                foreach {node area perimeter} [list $drain ad pd $source as ps] {
                    set junction [expr {$cjs * [sweep::size $device $area] * 1e-12
                        + $cjsws * [sweep::size $device $perimeter] * 1e-6}]
                    add_capacitance capacitance $node $junction
                }
            }
        }
    }
    return [list $devices $capacitance]
}

# Give the settled switch level of every node for one vector
proc switch_levels {devices previous inputs} {
    set levels [dict merge $previous $inputs]
    for {set pass 0} {$pass < 20} {incr pass} {
        set links [dict create]
        foreach device $devices {
            lassign $device family gate drain source
            set level [dict get $levels $gate]
            if {($family eq "nfet" && $level == 1) || ($family eq "pfet" && $level == 0)} {
                dict lappend links $drain $source
                dict lappend links $source $drain
            }
        }
        set next [dict merge $previous $inputs]
        foreach rail {vgnd vpwr} level {0 1} {
            set reached [dict create $rail 1]
            set queue [list $rail]
            while {[llength $queue] > 0} {
                set queue [lassign $queue node]
                if {![dict exists $links $node]} {
                    continue
                }
                foreach other [dict get $links $node] {
                    if {![dict exists $reached $other] && $other ni {vgnd vpwr}} {
                        dict set reached $other 1
                        lappend queue $other
                    }
                }
            }
            dict for {node flag} $reached {
                if {$node in {vgnd vpwr}} {
                    continue
                }
                if {[info exists driven($node)] && $driven($node) != $level} {
                    error "$node is joined to both rails"
                }
                set driven($node) $level
                dict set next $node $level
            }
        }
        array unset driven
        if {$next eq $levels} {
            return $levels
        }
        set levels $next
    }
    error "the switch levels do not settle"
}

# Read a cell's leakage power in W from a Liberty file in nW
proc liberty_leakage {path cell} {
    set text [read_text $path]
    if {![regexp {leakage_power_unit : "1nW"} $text]} {
        error "$path does not give leakage in nW"
    }
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0 || ![regexp -start $start {cell_leakage_power : ([^;]+);} $text -> value]} {
        error "no cell_leakage_power of $cell in $path"
    }
    return [expr {[figures::number [string trim $value] "$cell leakage"] * 1e-9}]
}

# Sum the energy of the sweep's circuit over its vectors by hand
proc hand_energy {cell vdd} {
    global root cases hand_corner
    set short [string range $cell 4 end]
    set kind [cvg_cell $cell kind]
    set receiver [dict get $sweep::receivers $kind]
    set driver $sweep::driver
    set inputs [cvg_cell $cell inputs]
    set pin [cvg_cell $cell sleep]
    set extracted [file join $root build extracted]

    # Wire the three cells as the bench does
    set cell_nodes [concat [lmap input $inputs {string tolower $input}] sleep vgnd vgnd vpwr vpwr y]
    lassign [hand_circuit [list \
        driver [file join $extracted $driver.spice] $driver {sleep_in vgnd vgnd vpwr vpwr sleep} \
        cell [file join $extracted $cell.spice] $cell $cell_nodes \
        receiver [file join $extracted $receiver.spice] $receiver {y sleep vgnd vgnd vpwr vpwr r}]] \
        devices capacitance

    # Count the rises of every node driven from the supplies
    set rows [sleep::vectors [file join $cases vectors sweep_$short.sp] [concat $inputs $pin]]
    set levels [dict create]
    dict for {node value} $capacitance {
        dict set levels $node 0
    }
    dict set levels vgnd 0
    dict set levels vpwr 1
    set rises [dict create]
    set first 1
    foreach row $rows {
        set given [dict create sleep_in [expr {![lindex $row end]}]]
        foreach input $inputs bit [lrange $row 0 end-1] {
            dict set given [string tolower $input] $bit
        }
        set next [switch_levels $devices $levels $given]
        if {!$first} {
            dict for {node level} $next {
                if {$level > [dict get $levels $node]} {
                    dict incr rises $node
                }
            }
        }
        set levels $next
        set first 0
    }
    set energy 0.0
    set driven_inputs [concat sleep_in [lmap input $inputs {string tolower $input}]]
    dict for {node count} $rises {
        if {$node ni $driven_inputs} {
            set energy [expr {$energy + $count * [dict get $capacitance $node] * $vdd * $vdd}]
        }
    }

    # Add the leakage over the run
    set span [expr {$vectors::count * $vectors::period_ns * 1e-9}]
    set kit_lib [corners::kit_liberty $hand_corner]
    set leakage [expr {[liberty_leakage $kit_lib $driver] + [liberty_leakage $kit_lib $receiver]
        + [liberty_leakage [file join $root lib cvg_$hand_corner.lib] $cell]}]
    foreach input $driven_inputs {
        dict unset rises $input
    }
    return [list $energy [expr {$leakage * $span}] $rises $capacitance]
}

# Run the sweep at the drawn width alone and keep the result
proc hand_sweep {} {
    global output root hand_cell hand_corner hand_run
    if {[info exists hand_run]} {
        return $hand_run
    }
    require_tool ngspice
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set settings [corners::get $hand_corner]
    set vdd [dict get $settings voltage]
    set work [file join $output hand]
    file mkdir $work

    # Start ngspice as signoff does, in HSPICE mode and on one thread
    write_text [file join $work .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set ::env(SPICE_USERINIT_DIR) $work
    set header [file join $work header.spice]
    write_text $header [join [concat [corners::model_lines $hand_corner] \
        [list ".option seed=1 gmin=1e-15" ".temp [dict get $settings temperature]" \
        ".param vdd=$vdd"]] \n]\n
    set netlist [file join $root build extracted $hand_cell.spice]
    if {![file isfile $netlist]} {
        error "no $netlist; make extracts the cells"
    }

    set setup [sweep::prepare $hand_cell $work $header $netlist]
    set grid [list [format %.4f [dict get $setup drawn]]]
    puts "  sweep of $hand_cell at $hand_corner, at its drawn [lindex $grid 0] um only"
    flush stdout
    set data [sweep::simulate $setup $work $grid $vdd]
    set result [sweep::summarise $data $grid [dict get $setup kind] $vdd \
        [sweep::toggles [dict get $setup rows]]]
    set hand_run [list $vdd [dict get $setup drawn] [lindex [dict get $result table] 0]]
    return $hand_run
}

test sweep-11.1 {the sweep's energy at the drawn width agrees with a hand sum of C V^2} -body {
    lassign [hand_sweep] vdd drawn row
    lassign [hand_energy $hand_cell $vdd] switching leakage rises
    set hand [expr {$switching + $leakage}]
    set bench [dict get $row energy]
    set ratio [expr {$hand / $bench}]
    set ::hand_ratio $ratio
    puts [format "  %s: bench %.1f fJ, hand %.1f fJ (switching %.1f fJ, leakage %.3f fJ), ratio %.3f" \
        $hand_cell [expr {$bench * 1e15}] [expr {$hand * 1e15}] [expr {$switching * 1e15}] \
        [expr {$leakage * 1e15}] $ratio]
    puts "  rises: $rises"
    expr {abs($ratio - 1.0) <= $hand_tolerance ? "agrees" : "hand over bench $ratio"}
} -result agrees

# The pin sees the sleep device's gate, its overlaps and the wiring on S
test sweep-11.2 {the sweep's sleep-pin capacitance agrees with the hand sum} -body {
    lassign [hand_sweep] vdd drawn row
    set cell_only [lindex [hand_circuit [list cell [file join $root build extracted $hand_cell.spice] \
        $hand_cell {a b pin vgnd vgnd vpwr vpwr y}]] 1]
    set hand [dict get $cell_only pin]
    set ratio [expr {$hand / [dict get $row pin]}]
    puts [format "  sleep pin: bench %.3f fF, hand %.3f fF, ratio %.3f" \
        [expr {[dict get $row pin] * 1e15}] [expr {$hand * 1e15}] $ratio]
    expr {abs($ratio - 1.0) <= $hand_tolerance ? "agrees" : "hand over bench $ratio"}
} -result agrees

test sweep-11.3 {half or twice the bench energy would fail the hand check} -body {
    if {![info exists hand_ratio]} {
        error "the hand check did not run"
    }
    list [expr {abs(2.0 * $hand_ratio - 1.0) <= $hand_tolerance}] \
        [expr {abs(0.5 * $hand_ratio - 1.0) <= $hand_tolerance}]
} -result {0 0}

test sweep-11.4 {switch levels hold a floating node and refuse a node joined to both rails} -body {
    set devices {{nfet a y vgnd} {pfet a y vpwr} {nfet b z y}}
    set held [switch_levels $devices {vgnd 0 vpwr 1 a 1 b 0 y 0 z 1} {a 1 b 0}]
    set fight [catch {switch_levels {{nfet a y vgnd} {nfet a y vpwr}} {vgnd 0 vpwr 1 a 1 y 0} {a 1}} message]
    list [dict get $held y] [dict get $held z] $fight $message
} -result {0 1 1 {y is joined to both rails}}

file delete -force $output
cleanupTests
