# Timing arc tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char arcs.tcl]
source [file join $root cells cells.tcl]

# Return the one arc of a type and pin
proc arc_of {cell type pin} {
    set found {}
    foreach arc [arcs::find $cell] {
        if {[dict get $arc type] eq $type && [dict get $arc pin] eq $pin} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] $type arcs from $pin"
    }
    return [lindex $found 0]
}

# Summarise an arc as sense, when and its transitions
proc brief {cell type pin} {
    set arc [arc_of $cell $type $pin]
    return [list [dict get $arc sense] [dict get $arc when] [dict get $arc transitions]]
}

test arcs-1.1 {simple expressions} -body {
    list [arcs::evaluate "!A" {A 0}] [arcs::evaluate "!(A&B)" {A 1 B 1}] \
        [arcs::evaluate "!(A|B)" {A 0 B 0}] [arcs::evaluate "((A1&A2)|B1)&!S" {A1 1 A2 1 B1 0 S 0}] \
        [arcs::evaluate "((A1&A2)|B1)&!S" {A1 1 A2 0 B1 0 S 0}]
} -result {1 0 1 1 0}

test arcs-1.2 {pins that share a prefix are kept apart} -body {
    list [arcs::evaluate "S_B&!S" {S 0 S_B 1}] [arcs::evaluate "S_B&!S" {S 1 S_B 1}] \
        [arcs::evaluate "A1&!A2" {A1 1 A2 0}]
} -result {1 0 1}

test arcs-1.3 {the XOR cell floats only when its inputs agree and it sleeps} -body {
    set floating {}
    foreach state [arcs::states {A B S}] {
        if {[arcs::evaluate "!(A^B)&!S" $state]} {
            lappend floating [join [dict values $state] ""]
        }
    }
    set floating
} -result {000 110}

test arcs-1.4 {XOR binds tighter than AND} -body {
    list [arcs::evaluate "A^B&C" {A 1 B 0 C 0}] [arcs::evaluate "A&B^C" {A 0 B 0 C 1}] \
        [arcs::evaluate "A^B&C" {A 1 B 0 C 1}]
} -result {0 0 1}

# Footer cell
test arcs-2.1 {cvg_nand2_f_1 has eight arcs} -body {
    lmap arc [arcs::find cvg_nand2_f_1] {list [dict get $arc type] [dict get $arc pin]}
} -result {{three_state_disable A} {three_state_enable A} {combinational A} {three_state_disable B} {three_state_enable B} {combinational B} {three_state_enable S} {three_state_disable S}}

test arcs-2.2 {the footer's sleep pin disables 0 to Z on its fall} -body {
    brief cvg_nand2_f_1 three_state_disable S
} -result {negative_unate A&B {{fall rise {{A 1 B 1}}}}}

test arcs-2.3 {the footer's sleep pin enables Z to 0 on its rise} -body {
    brief cvg_nand2_f_1 three_state_enable S
} -result {positive_unate A&B {{rise fall {{A 1 B 1}}}}}

test arcs-2.4 {a footer data pin disables 1 to Z} -body {
    brief cvg_nand2_f_1 three_state_disable A
} -result {positive_unate B&!S {{rise fall {{B 1 S 0}}}}}

test arcs-2.5 {a footer data pin enables Z to 1} -body {
    brief cvg_nand2_f_1 three_state_enable B
} -result {negative_unate A&!S {{fall rise {{A 1 S 0}}}}}

test arcs-2.6 {a footer data pin switches the output only awake} -body {
    brief cvg_nand2_f_1 combinational A
} -result {negative_unate S {{rise fall {{B 1 S 1}}} {fall rise {{B 1 S 1}}}}}

# Header cell
test arcs-3.1 {cvg_nor2_h_1 has eight arcs} -body {
    lmap arc [arcs::find cvg_nor2_h_1] {list [dict get $arc type] [dict get $arc pin]}
} -result {{combinational A} {three_state_enable A} {three_state_disable A} {combinational B} {three_state_enable B} {three_state_disable B} {three_state_disable S_B} {three_state_enable S_B}}

test arcs-3.2 {the header's sleep pin disables 1 to Z on its rise} -body {
    brief cvg_nor2_h_1 three_state_disable S_B
} -result {positive_unate !A&!B {{rise fall {{A 0 B 0}}}}}

test arcs-3.3 {the header's sleep pin enables Z to 1 on its fall} -body {
    brief cvg_nor2_h_1 three_state_enable S_B
} -result {negative_unate !A&!B {{fall rise {{A 0 B 0}}}}}

test arcs-3.4 {a header data pin disables 0 to Z} -body {
    brief cvg_nor2_h_1 three_state_disable A
} -result {negative_unate !B&S_B {{fall rise {{B 0 S_B 1}}}}}

test arcs-3.5 {a header data pin enables Z to 0} -body {
    brief cvg_nor2_h_1 three_state_enable B
} -result {positive_unate !A&S_B {{rise fall {{A 0 S_B 1}}}}}

test arcs-3.6 {a header data pin switches the output only awake} -body {
    brief cvg_nor2_h_1 combinational B
} -result {negative_unate !S_B {{rise fall {{A 0 S_B 0}}} {fall rise {{A 0 S_B 0}}}}}

# Combinational arcs of every cell
test arcs-4.1 {combinational arcs start from data pins with the cell awake} -body {
    set wrong {}
    foreach cell [dict keys $cvg_cells] {
        set sleep [cvg_cell $cell sleep]
        set awake [expr {[cvg_cell $cell kind] eq "footer" ? 1 : 0}]
        foreach arc [arcs::find $cell] {
            if {[dict get $arc type] ne "combinational"} {
                continue
            }
            if {[dict get $arc pin] eq $sleep} {
                lappend wrong "$cell [dict get $arc pin]"
            }
            foreach transition [dict get $arc transitions] {
                foreach side [lindex $transition 2] {
                    if {[dict get $side $sleep] != $awake} {
                        lappend wrong "$cell [dict get $arc pin] $side"
                    }
                }
            }
        }
    }
    set wrong
} -result {}

test arcs-4.2 {every side state of cvg_a21oi_f_1's B1 arc is listed} -body {
    brief cvg_a21oi_f_1 combinational B1
} -result {negative_unate S {{rise fall {{A1 0 A2 0 S 1} {A1 0 A2 1 S 1} {A1 1 A2 0 S 1}}} {fall rise {{A1 0 A2 0 S 1} {A1 0 A2 1 S 1} {A1 1 A2 0 S 1}}}}}

# B1 floats wherever A1 and A2 leave the output to it, so its three-state arcs list
# three side states each
test arcs-4.4 {cvg_a21oi_f_1's B1 disables and enables under three side states} -body {
    list [brief cvg_a21oi_f_1 three_state_disable B1] [brief cvg_a21oi_f_1 three_state_enable B1]
} -result [list \
    [list positive_unate {(!A1&!A2&!S)|(!A1&A2&!S)|(A1&!A2&!S)} \
        {{rise fall {{A1 0 A2 0 S 0} {A1 0 A2 1 S 0} {A1 1 A2 0 S 0}}}}] \
    [list negative_unate {(!A1&!A2&!S)|(!A1&A2&!S)|(A1&!A2&!S)} \
        {{fall rise {{A1 0 A2 0 S 0} {A1 0 A2 1 S 0} {A1 1 A2 0 S 0}}}}]]

test arcs-4.5 {cvg_o21ai_h_1's B1 enables and disables under three side states} -body {
    list [brief cvg_o21ai_h_1 three_state_enable B1] [brief cvg_o21ai_h_1 three_state_disable B1]
} -result [list \
    [list positive_unate {(!A1&A2&S_B)|(A1&!A2&S_B)|(A1&A2&S_B)} \
        {{rise fall {{A1 0 A2 1 S_B 1} {A1 1 A2 0 S_B 1} {A1 1 A2 1 S_B 1}}}}] \
    [list negative_unate {(!A1&A2&S_B)|(A1&!A2&S_B)|(A1&A2&S_B)} \
        {{fall rise {{A1 0 A2 1 S_B 1} {A1 1 A2 0 S_B 1} {A1 1 A2 1 S_B 1}}}}]]

test arcs-4.6 {each three-state B1 condition holds in exactly its side states} -body {
    set result {}
    foreach cell {cvg_a21oi_f_1 cvg_o21ai_h_1} {
        foreach type {three_state_enable three_state_disable} {
            set arc [arc_of $cell $type B1]
            set holding {}
            foreach state [arcs::states [list A1 A2 [cvg_cell $cell sleep]]] {
                if {[arcs::evaluate [dict get $arc when] $state]} {
                    lappend holding [join [dict values $state] ""]
                }
            }
            lappend result $holding
        }
    }
    set result
} -result {{000 010 100} {000 010 100} {011 101 111} {011 101 111}}

# The sleep pin takes the floating condition without its own literal, here true in five
# of the eight data states
test arcs-4.7 {cvg_a21oi_f_1's S enables Z to 0 wherever the pull-down would conduct} -body {
    brief cvg_a21oi_f_1 three_state_enable S
} -result {positive_unate ((A1&A2)|B1) {{rise fall {{A1 0 A2 0 B1 1} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 0} {A1 1 A2 1 B1 1}}}}}

test arcs-4.8 {cvg_o21ai_h_1's S_B disables 1 to Z wherever the pull-up would conduct} -body {
    brief cvg_o21ai_h_1 three_state_disable S_B
} -result {positive_unate !((A1|A2)&B1) {{rise fall {{A1 0 A2 0 B1 0} {A1 0 A2 0 B1 1} {A1 0 A2 1 B1 0} {A1 1 A2 0 B1 0} {A1 1 A2 1 B1 0}}}}}

# A binate pin splits into a positive and a negative arc, each under its own side state
test arcs-4.9 {cvg_xor2_f_1's A follows A where B is 0 and inverts it where B is 1} -body {
    set result {}
    foreach arc [arcs::find cvg_xor2_f_1] {
        if {[dict get $arc type] eq "combinational" && [dict get $arc pin] eq "A"} {
            lappend result [list [dict get $arc sense] [dict get $arc when] [dict get $arc transitions]]
        }
    }
    set result
} -result {{positive_unate S&(!B) {{rise rise {{B 0 S 1}}} {fall fall {{B 0 S 1}}}}} {negative_unate S&(B) {{rise fall {{B 1 S 1}}} {fall rise {{B 1 S 1}}}}}}

test arcs-4.3 {an unknown cell fails} -body {
    arcs::find cvg_nand9_f_1
} -returnCodes error -match glob -result {*unknown cell cvg_nand9_f_1*}

test arcs-5.1 {the nearest driven states of floating states asleep, one pin or two away} -body {
    list [arcs::nearest_driven cvg_nand2_f_1 {A 1 B 1}] \
        [arcs::nearest_driven cvg_a21oi_f_1 {A1 1 A2 1 B1 1}] \
        [arcs::nearest_driven cvg_a21oi_f_1 {A1 0 A2 1 B1 1}] \
        [arcs::nearest_driven cvg_a21oi_f_1 {A1 0 A2 0 B1 1}] \
        [arcs::nearest_driven cvg_o21ai_h_1 {A1 0 A2 0 B1 0}] \
        [arcs::nearest_driven cvg_o21ai_h_1 {A1 1 A2 1 B1 0}] \
        [arcs::nearest_driven cvg_nor2_h_1 {A 0 B 0}]
} -result {{A B} {{A1 B1} {A2 B1}} B1 B1 {{A2 B1} {A1 B1}} B1 {B A}}

test arcs-5.2 {every driven state of floating states asleep, the fewest pins first} -body {
    list [arcs::driven cvg_nand2_f_1 {A 1 B 1}] \
        [arcs::driven cvg_a21oi_f_1 {A1 1 A2 1 B1 1}] \
        [arcs::driven cvg_a21oi_f_1 {A1 0 A2 0 B1 1}] \
        [arcs::driven cvg_nor2_h_1 {A 0 B 0}] \
        [arcs::driven cvg_inv_f_1 {A 1}]
} -result {{A B {A B}} {{A1 B1} {A2 B1} {A1 A2 B1}} {B1 {A2 B1} {A1 B1}} {B A {A B}} A}

test arcs-5.3 {a cell that is never driven asleep fails} -setup {
    set saved $cvg_cells
    dict set cvg_cells cvg_inv_f_1 three_state "!S"
} -body {
    failure {arcs::driven cvg_inv_f_1 {A 1}}
} -cleanup {
    set cvg_cells $saved
} -result {cvg_inv_f_1 has no driven state asleep}

cleanupTests
