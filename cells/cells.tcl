# Cell definitions

# Each cell names its data pins in schematic port order, its output and sleep pin,
# the Liberty function and floating condition, and its kit twin with the twin's
# width in sites. sides gives, for each data input, the levels of the other inputs
# under which its FO4 chain is timed. Where several levels let the input through,
# the one that holds a parallel partner off is taken, so that the edge is the
# slower one.
set cvg_cells {
    cvg_inv_f_1 {
        inputs {A} output Y sleep S kind footer
        function "!A" three_state "A&!S"
        float_state {A 1 S 0}
        sides {A {}}
        twin sky130_fd_sc_hd__inv_1 twin_sites 3 drive 1
    }
    cvg_nand2_f_1 {
        inputs {A B} output Y sleep S kind footer
        function "!(A&B)" three_state "A&B&!S"
        float_state {A 1 B 1 S 0}
        sides {A {B 1} B {A 1}}
        twin sky130_fd_sc_hd__nand2_1 twin_sites 3 drive 1
    }
    cvg_a21oi_f_1 {
        inputs {A1 A2 B1} output Y sleep S kind footer
        function "!((A1&A2)|B1)" three_state "((A1&A2)|B1)&!S"
        float_state {A1 1 A2 1 B1 1 S 0}
        sides {A1 {A2 1 B1 0} A2 {A1 1 B1 0} B1 {A1 1 A2 0}}
        twin sky130_fd_sc_hd__a21oi_1 twin_sites 4 drive 1
    }
    cvg_nor2_h_1 {
        inputs {A B} output Y sleep S_B kind header
        function "!(A|B)" three_state "!A&!B&S_B"
        float_state {A 0 B 0 S_B 1}
        sides {A {B 0} B {A 0}}
        twin sky130_fd_sc_hd__nor2_1 twin_sites 3 drive 1
    }
    cvg_o21ai_h_1 {
        inputs {A1 A2 B1} output Y sleep S_B kind header
        function "!((A1|A2)&B1)" three_state "!((A1|A2)&B1)&S_B"
        float_state {A1 0 A2 0 B1 0 S_B 1}
        sides {A1 {A2 0 B1 1} A2 {A1 0 B1 1} B1 {A1 1 A2 0}}
        twin sky130_fd_sc_hd__o21ai_1 twin_sites 4 drive 1
    }
    cvg_inv_f_2 {
        inputs {A} output Y sleep S kind footer
        function "!A" three_state "A&!S"
        float_state {A 1 S 0}
        sides {A {}}
        twin sky130_fd_sc_hd__inv_2 twin_sites 3 drive 2
    }
    cvg_nand2_f_2 {
        inputs {A B} output Y sleep S kind footer
        function "!(A&B)" three_state "A&B&!S"
        float_state {A 1 B 1 S 0}
        sides {A {B 1} B {A 1}}
        twin sky130_fd_sc_hd__nand2_2 twin_sites 5 drive 2
    }
    cvg_nor2_h_2 {
        inputs {A B} output Y sleep S_B kind header
        function "!(A|B)" three_state "!A&!B&S_B"
        float_state {A 0 B 0 S_B 1}
        sides {A {B 0} B {A 0}}
        twin sky130_fd_sc_hd__nor2_2 twin_sites 5 drive 2
    }
    cvg_xor2_f_1 {
        inputs {A B} output X sleep S kind footer
        function "A^B" three_state "!(A^B)&!S"
        float_state {A 1 B 1 S 0}
        sides {A {B 0} B {A 0}}
        twin sky130_fd_sc_hd__xor2_1 twin_sites 7 drive 1
    }
}

# Return one field of a cell, failing on an unknown cell or field
proc cvg_cell {cell field} {
    global cvg_cells
    if {![dict exists $cvg_cells $cell]} {
        error "cells.tcl: unknown cell $cell"
    }
    set entry [dict get $cvg_cells $cell]
    if {![dict exists $entry $field]} {
        error "cells.tcl: cell $cell has no field $field"
    }
    return [dict get $entry $field]
}

# Signal ports in schematic order: data inputs, sleep pin, supplies, output
proc cvg_ports {cell} {
    return [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep] \
        {VGND VNB VPB VPWR} [cvg_cell $cell output]]
}
