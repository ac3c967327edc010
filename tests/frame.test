# Cell frame tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Copy the frame's sources and one layout into a scratch tree
proc frame_tree {name bbox} {
    global root
    set folder [scratch_folder frame_$name]
    foreach item {cells scripts tech} {
        file copy [file join $root $item] $folder
    }
    set path [file join $folder cells cvg_inv_f_1 cvg_inv_f_1.mag]
    if {$bbox eq "missing"} {
        file delete $path
        return $folder
    }
    set text [read_text $path]
    if {$bbox eq "none"} {
        regsub {string FIXED_BBOX [^\n]*\n} $text {} text
    } else {
        regsub {string FIXED_BBOX [^\n]*} $text "string FIXED_BBOX $bbox" text
    }
    write_text $path $text
    return $folder
}

# Run the GDS script in a tree, returning the exit code and the output
proc run_gds {folder} {
    global env
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set code [catch {
        exec env CELL=cvg_inv_f_1 magic -dnull -noconsole -rcfile $rc \
            scripts/magic/gds.tcl </dev/null 2>@1
    } output]
    cd $here
    return [list $code $output]
}

# Frame a variant of the layout and check that it fails with the message
proc frame_result {name bbox pattern} {
    set folder [frame_tree $name $bbox]
    lassign [run_gds $folder] code output
    file delete -force $folder
    list [expr {$code != 0}] [string match $pattern $output]
}

test frame-1.1 {the drawn cell frames and writes its GDS} -body {
    set folder [frame_tree good "0 0 368 544"]
    lassign [run_gds $folder] code output
    set written [file exists [file join $folder build gds cvg_inv_f_1.gds]]
    file delete -force $folder
    list $code [string match "*gds: cvg_inv_f_1 written*" $output] $written
} -result {0 1 1}

test frame-1.2 {a width one unit past four sites fails} -body {
    frame_result wide "0 0 369 544" "*cvg_inv_f_1 box 0 0 369 544 is not a whole number of sites*"
} -result {1 1}

test frame-1.3 {a width one unit short of four sites fails} -body {
    frame_result narrow "0 0 367 544" "*cvg_inv_f_1 box 0 0 367 544 is not a whole number of sites*"
} -result {1 1}

test frame-1.4 {a cell one unit taller than the row fails} -body {
    frame_result tall "0 0 368 545" "*cvg_inv_f_1 is 2.725 um tall, the row is 2.72 um*"
} -result {1 1}

test frame-1.5 {a box off the origin fails} -body {
    frame_result shifted "1 0 369 544" "*not a whole number of sites from the origin*"
} -result {1 1}

test frame-1.6 {a layout with no FIXED_BBOX fails} -body {
    frame_result no_box none "*cvg_inv_f_1 has no FIXED_BBOX in its .mag*"
} -result {1 1}

test frame-1.7 {a missing layout fails, naming the file} -body {
    frame_result missing missing "*cvg_inv_f_1: layout cells/cvg_inv_f_1/cvg_inv_f_1.mag is missing*"
} -result {1 1}

cleanupTests
