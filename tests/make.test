# Makefile error tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Copy what make needs to check a cell into a scratch tree
proc scratch_tree {name} {
    global root
    set folder [scratch_folder $name]
    foreach item {Makefile cells scripts tech} {
        file copy [file join $root $item] $folder
    }
    return $folder
}

# Run make in a tree, returning the exit code and the output
proc run_make {folder args} {
    set code [catch {exec make -C $folder {*}$args 2>@1} output]
    file delete -force $folder
    return [list [expr {$code != 0}] $output]
}

test make-1.1 {a cell with no layout stops make, naming the cell and file} -body {
    set folder [scratch_tree no_layout]
    lassign [run_make $folder CELLS=cvg_inv_f_2 views] code output
    list $code [string match "*check_cell: cvg_inv_f_2: cells/cvg_inv_f_2/cvg_inv_f_2.mag is missing*" $output]
} -result {1 1}

test make-1.2 {a CDL with an unknown device stops make, naming the cell and file} -body {
    set folder [scratch_tree bad_device]
    set path [file join $folder cells cvg_inv_f_1 cvg_inv_f_1.cdl]
    write_text $path [string map {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_nokit} [read_text $path]]
    lassign [run_make $folder CELLS=cvg_inv_f_1 views] code output
    list $code [string match "*check_cell: cvg_inv_f_1: cells/cvg_inv_f_1/cvg_inv_f_1.cdl*sky130_fd_pr__pfet_01v8_nokit*" $output]
} -result {1 1}

test make-1.3 {a good cell passes its source check} -body {
    set folder [scratch_tree good_cell]
    lassign [run_make $folder CELLS=cvg_inv_f_1 build/check/cvg_inv_f_1.ok] code output
    list $code [string match "*check_cell: cvg_inv_f_1 ok (* devices)*" $output]
} -result {0 1}

cleanupTests
