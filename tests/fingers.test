# Finger-by-finger match of the extracted cells

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root cells cells.tcl]
source [file join $root benches figures.tcl]

set folder [file join $cases fingers]

# signoff's lvs merges parallel devices before it compares, so one wide device would
# pass for several narrow fingers. A finger's width picks its model bin, and 0.42 um
# footer fingers leak several times less at ss than wider ones, so each drawn cell's
# extracted devices must equal its CDL one for one.

# List the devices of a cell as model, gate, sorted diffusions, w and l
proc finger_list {path cell} {
    set text [regsub -all {\n\+} [figures::text $path] " "]
    set result {}
    foreach device [figures::parse_devices [figures::subcircuit $text $cell $path] [file tail $path]] {
        dict with device {}
        set entry [list $model [string toupper $gate] \
            [lsort [list [string toupper $drain] [string toupper $source]]]]
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "[file tail $path]: $name has no $key"
            }
            lappend entry [format %.3f [figures::number [dict get $sizes $key] "$key of $name"]]
        }
        lappend result $entry
    }
    if {[llength $result] == 0} {
        error "[file tail $path]: no devices in $cell"
    }
    return [lsort $result]
}

# Compare two device lists and name what differs
proc finger_match {schematic extracted cell} {
    set expected [finger_list $schematic $cell]
    set found [finger_list $extracted $cell]
    if {$expected eq $found} {
        return "[llength $found] devices match"
    }
    set missing {}
    foreach device $expected {
        set index [lsearch -exact $found $device]
        if {$index < 0} {
            lappend missing $device
        } else {
            set found [lreplace $found $index $index]
        }
    }
    return "missing {$missing}, extra {$found}"
}

test fingers-1.1 {a two-finger footer matches, whichever way a finger is drawn} -body {
    finger_match [file join $folder two_fingers.cdl] [file join $folder two_fingers.spice] cvg_inv_f_1
} -result {4 devices match}

test fingers-1.2 {one wide footer in place of two fingers fails} -body {
    finger_match [file join $folder two_fingers.cdl] [file join $folder merged.spice] cvg_inv_f_1
} -result {missing {{sky130_fd_pr__nfet_01v8 S {FOOT VGND} 0.420 0.150} {sky130_fd_pr__nfet_01v8 S {FOOT VGND} 0.420 0.150}}, extra {{sky130_fd_pr__nfet_01v8 S {FOOT VGND} 0.840 0.150}}}

test fingers-1.3 {a finger 10 nm too wide fails} -body {
    finger_match [file join $folder two_fingers.cdl] [file join $folder wide_finger.spice] cvg_inv_f_1
} -result {missing {{sky130_fd_pr__nfet_01v8 S {FOOT VGND} 0.420 0.150}}, extra {{sky130_fd_pr__nfet_01v8 S {FOOT VGND} 0.430 0.150}}}

test fingers-1.4 {a garbled width fails} -body {
    failure {finger_list [file join $folder garbled.spice] cvg_inv_f_1}
} -match glob -result {*"0.4x2" is not a number}

test fingers-1.5 {a missing netlist fails} -body {
    failure {finger_list [file join $folder none.spice] cvg_inv_f_1}
} -match glob -result {*none.spice*}

# Check every drawn cell as make built it
set number 1
foreach cell [drawn_cells] {
    set cdl [file join $root cells $cell $cell.cdl]
    test fingers-2.$number "$cell extracted equals its CDL device by device" -body {
        set extracted [file join $root build extracted $cell.spice]
        if {![file readable $extracted]} {
            error "$extracted is missing; run make first"
        }
        set result [finger_match $cdl $extracted $cell]
        puts "  $cell: $result"
        set result
    } -match glob -result {* devices match}
    incr number
}

cleanupTests
