# Cell source check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check one case folder
proc check {case cell} {
    global cases
    set folder [file join $cases check_cell $case]
    lassign [run_script scripts/check_cell.tcl -cells $folder $cell] code message
    return [list $code $message]
}

# Check that a case fails naming the cell, the file and the reason
proc fails {case cell file reason} {
    global cases
    lassign [check $case $cell] code message
    set path [file join $cases check_cell $case $cell $file]
    list $code [string match "check_cell: $cell: $path*$reason*" $message]
}

test check_cell-1.1 {a good cell passes and counts its devices} -body {
    check good cvg_inv_f_1
} -result {0 {check_cell: cvg_inv_f_1 ok (3 devices)}}

test check_cell-1.2 {continued lines and upper-case keywords pass} -body {
    check continuation cvg_nand2_f_1
} -result {0 {check_cell: cvg_nand2_f_1 ok (5 devices)}}

test check_cell-1.3 {w=0.42 at the limit passes} -body {
    check least_width cvg_inv_f_1
} -result {0 {check_cell: cvg_inv_f_1 ok (3 devices)}}

test check_cell-1.4 {the default folder is cells under the working directory} -setup {
    set folder [scratch_folder check_cell_default]
    file copy [file join $cases check_cell good] [file join $folder cells]
    set here [pwd]
    cd $folder
} -body {
    run_script scripts/check_cell.tcl cvg_inv_f_1
} -cleanup {
    cd $here
    file delete -force $folder
} -result {0 {check_cell: cvg_inv_f_1 ok (3 devices)}}

test check_cell-2.1 {a missing layout fails} -body {
    fails missing_mag cvg_inv_f_1 cvg_inv_f_1.mag "is missing"
} -result {1 1}

test check_cell-2.2 {a missing schematic fails} -body {
    fails missing_cdl cvg_inv_f_1 cvg_inv_f_1.cdl "is missing"
} -result {1 1}

test check_cell-2.3 {a schematic without the cell's subckt fails} -body {
    fails no_subckt cvg_inv_f_1 cvg_inv_f_1.cdl "no .subckt cvg_inv_f_1"
} -result {1 1}

test check_cell-2.4 {ports out of order fail} -body {
    fails port_order cvg_inv_f_1 cvg_inv_f_1.cdl "ports \"S A VGND VNB VPB VPWR Y\" differ"
} -result {1 1}

test check_cell-2.5 {an lvt device fails} -body {
    fails lvt_model cvg_inv_f_1 cvg_inv_f_1.cdl "line 4: model sky130_fd_pr__nfet_01v8_lvt"
} -result {1 1}

test check_cell-2.6 {l=0.18 fails} -body {
    fails long_channel cvg_inv_f_1 cvg_inv_f_1.cdl "line 5: l=0.18"
} -result {1 1}

test check_cell-2.9 {a header cell's pull-down nfets may have a longer channel} -body {
    check header_long cvg_nor2_h_1
} -result {0 {check_cell: cvg_nor2_h_1 ok (5 devices)}}

test check_cell-2.10 {a header cell's pfet keeps the least channel} -body {
    fails header_long_pfet cvg_nor2_h_1 cvg_nor2_h_1.cdl "line 5: l=0.4, only l=0.15"
} -result {1 1}

test check_cell-2.11 {a header cell's nfet just below the least channel fails} -body {
    fails header_short cvg_nor2_h_1 cvg_nor2_h_1.cdl "line 7: l=0.14 is below 0.15"
} -result {1 1}

test check_cell-2.7 {w=0.41 just below the limit fails} -body {
    fails narrow cvg_inv_f_1 cvg_inv_f_1.cdl "line 4: w=0.41 is below 0.42"
} -result {1 1}

test check_cell-2.8 {a bad value on a continuation line fails at the device's line} -body {
    fails continued_length cvg_nand2_f_1 cvg_nand2_f_1.cdl "line 7: l=0.18"
} -result {1 1}

test check_cell-2.9 {a device with a terminal missing cannot be parsed} -body {
    fails missing_terminal cvg_inv_f_1 cvg_inv_f_1.cdl "line 4: cannot parse device"
} -result {1 1}

test check_cell-2.10 {a width with a unit suffix cannot be parsed} -body {
    fails width_suffix cvg_inv_f_1 cvg_inv_f_1.cdl "line 4: cannot parse w=0.65u"
} -result {1 1}

test check_cell-2.11 {an element other than X or M cannot be parsed} -body {
    fails resistor cvg_inv_f_1 cvg_inv_f_1.cdl "line 6: cannot parse line"
} -result {1 1}

test check_cell-2.12 {a subckt without ends fails} -body {
    fails no_ends cvg_inv_f_1 cvg_inv_f_1.cdl "has no .ends"
} -result {1 1}

test check_cell-2.13 {an unknown cell fails} -body {
    lassign [check good cvg_nand9_f_1] code message
    list $code [string match "check_cell: cvg_nand9_f_1: unknown cell*cells.tcl*" $message]
} -result {1 1}

test check_cell-2.14 {a continuation line at the top fails} -setup {
    set folder [scratch_folder check_cell]
    file copy [file join $cases check_cell good cvg_inv_f_1] $folder
    set path [file join $folder cvg_inv_f_1 cvg_inv_f_1.cdl]
    set text [read_text $path]
    set channel [open $path w]
    puts -nonewline $channel "+ stray\n$text"
    close $channel
} -body {
    lassign [run_script scripts/check_cell.tcl -cells $folder cvg_inv_f_1] code message
    list $code [string match "*$path line 1: continuation*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
