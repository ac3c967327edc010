# Gated nets of a netlist: the gating rule check and the testbench probes

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder gated_nets]
set netlists [file join $cases gated_nets]
set script scripts/gated_nets.tcl

# Run the rule check on one case, with the default Liberty files or the ones given
proc rule_check {name args} {
    global netlists script
    return [printed [run_script $script rules [file join $netlists $name.v] {*}$args]]
}

# Legal netlists
test gated_nets-1.1 {the hand-gated comparator passes} -body {
    run_script $script rules [file join $root block comparator netlist comparator_gated.v]
} -match glob -result {0 {gating rules: 8 gated cells, 6 receivers, 0 findings in *comparator_gated.v}}

test gated_nets-1.2 {the three-input chain, a footer NAND into a footer inverter into nand2_1, passes} -body {
    rule_check chain
} -match glob -result {0 {gating rules: 2 gated cells, 1 receivers, 0 findings in *chain.v}}

test gated_nets-1.3 {a header cell with escaped names and a spaced bit select into nor2_1 passes} -body {
    rule_check header
} -match glob -result {0 {gating rules: 1 gated cells, 1 receivers, 0 findings in *header.v}}

test gated_nets-1.4 {two gated cells of one kind and net that drive each other pass} -body {
    rule_check loop
} -match glob -result {0 {gating rules: 2 gated cells, 1 receivers, 0 findings in *loop.v}}

test gated_nets-1.5 {a footer cell into and2_1 passes} -body {
    rule_check and2
} -match glob -result {0 {gating rules: 1 gated cells, 1 receivers, 0 findings in *and2.v}}

test gated_nets-1.6 {every safe receiver family passes at other drives and on every plain input} -body {
    rule_check drives
} -match glob -result {0 {gating rules: 6 gated cells, 10 receivers, 0 findings in *drives.v}}

test gated_nets-1.7 {a footer cell into a footer cell on one net passes} -body {
    rule_check footers
} -match glob -result {0 {gating rules: 2 gated cells, 1 receivers, 0 findings in *footers.v}}

test gated_nets-1.8 {a header cell into a header cell on one net passes} -body {
    rule_check headers
} -match glob -result {0 {gating rules: 2 gated cells, 1 receivers, 0 findings in *headers.v}}

test gated_nets-1.9 {a footer inverter into nand2_1 passes} -body {
    rule_check footer
} -match glob -result {0 {gating rules: 1 gated cells, 1 receivers, 0 findings in *footer.v}}

test gated_nets-1.10 {supply pins on the cells are read and passed over} -body {
    rule_check powered
} -match glob -result {0 {gating rules: 1 gated cells, 1 receivers, 0 findings in *powered.v}}

# Findings
test gated_nets-2.1 {a buffered sleep net fails at its receiver} -body {
    rule_check split
} -match glob -result {1 {FAIL u1/Y (g) -> u3/A (sky130_fd_sc_hd__nand2_1): no other input is on sleep net s
gating rules: 1 gated cells, 1 receivers, 1 findings in *split.v}}

test gated_nets-2.2 {a gated output on a port bit fails} -body {
    rule_check port
} -match glob -result {1 {FAIL u1/Y (y\[0\]) reaches port y\[0\]
gating rules: 1 gated cells, 1 receivers, 1 findings in *port.v}}

test gated_nets-2.3 {a footer cell into a header cell fails} -body {
    rule_check kinds
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (cvg_nor2_h_1): a header cell under a footer cell
gating rules: 2 gated cells, 1 receivers, 1 findings in *kinds.v}}

test gated_nets-2.4 {a gated load asleep on another net fails} -body {
    rule_check nets
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (cvg_inv_f_1): asleep on t, not on s
gating rules: 2 gated cells, 1 receivers, 1 findings in *nets.v}}

test gated_nets-2.5 {a gated output with no load fails} -body {
    rule_check unloaded
} -match glob -result {1 {FAIL u1/Y (g) has no load
gating rules: 1 gated cells, 0 receivers, 1 findings in *unloaded.v}}

test gated_nets-2.6 {a sleep net on the receiver's output, not an input, fails} -body {
    rule_check receiver_output
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__nand2_1): no other input is on sleep net s
gating rules: 1 gated cells, 1 receivers, 1 findings in *receiver_output.v}}

test gated_nets-2.7 {a gated output that only a port in the body's declarations takes fails} -body {
    rule_check port_declared
} -match glob -result {1 {FAIL u1/Y (y\[1\]) reaches port y\[1\]
gating rules: 1 gated cells, 0 receivers, 1 findings in *port_declared.v}}

test gated_nets-2.8 {a port that inherits its direction in the module header is seen} -body {
    rule_check port_continued
} -match glob -result {1 {FAIL u1/Y (g) reaches port g
gating rules: 1 gated cells, 1 receivers, 1 findings in *port_continued.v}}

test gated_nets-2.16 {a gated output on an escaped port second in a body declaration fails} -body {
    rule_check port_escaped
} -match glob -result {1 {FAIL u1/Y (g.out) reaches port g.out
gating rules: 1 gated cells, 1 receivers, 1 findings in *port_escaped.v}}

test gated_nets-2.17 {an unloaded gated load does not stop the walk to the next one} -body {
    rule_check branch
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (cvg_inv_f_1) -> u2/Y (h) has no load
FAIL u1/Y (g) -> u3/A (cvg_inv_f_1) -> u3/Y (k) -> u4/A (sky130_fd_sc_hd__buf_1): not a safe receiver pin for a footer cell
FAIL u1/Y (g) -> u3/A (cvg_inv_f_1) -> u3/Y (k) -> u4/A (sky130_fd_sc_hd__buf_1): no other input is on sleep net s
gating rules: 3 gated cells, 1 receivers, 3 findings in *branch.v}}

test gated_nets-2.18 {a dependence that shows only with a free input at 1 is found} -body {
    rule_check header_and3
} -match glob -result {1 {FAIL u1/Y (h) -> u2/A (sky130_fd_sc_hd__and3_1): not a safe receiver pin for a header cell
FAIL u1/Y (h) -> u2/A (sky130_fd_sc_hd__and3_1): X still depends on A with s_b at 1
gating rules: 1 gated cells, 1 receivers, 2 findings in *header_and3.v}}

test gated_nets-2.9 {A_N of nand2b_1 at the end of the chain fails on the pin list alone, with the whole path} -body {
    rule_check nand2b
} -match glob -result {1 {FAIL u1/Y (n1) -> u2/A (cvg_inv_f_1) -> u2/Y (n2) -> u3/A_N (sky130_fd_sc_hd__nand2b_1): not a safe receiver pin for a footer cell
gating rules: 2 gated cells, 1 receivers, 1 findings in *nand2b.v}}

test gated_nets-2.19 {the path starts at the chain head where the head is written last} -body {
    rule_check reversed
} -match glob -result {1 {FAIL u1/Y (n1) -> u2/A (cvg_inv_f_1) -> u2/Y (n2) -> u3/A_N (sky130_fd_sc_hd__nand2b_1): not a safe receiver pin for a footer cell
gating rules: 2 gated cells, 1 receivers, 1 findings in *reversed.v}}

test gated_nets-2.10 {a buffer on a gated net fails as an unsafe pin without a side input} -body {
    rule_check buffer
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__buf_1): not a safe receiver pin for a footer cell
FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__buf_1): no other input is on sleep net s
gating rules: 1 gated cells, 1 receivers, 2 findings in *buffer.v}}

test gated_nets-2.11 {a footer cell into nor2_1 fails on the pin list and on the Boolean difference} -body {
    rule_check footer_nor
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__nor2_1): not a safe receiver pin for a footer cell
FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__nor2_1): Y still depends on A with s at 0
gating rules: 1 gated cells, 1 receivers, 2 findings in *footer_nor.v}}

test gated_nets-2.12 {a header cell into nand2_1 fails on the pin list and on the Boolean difference} -body {
    rule_check header_nand
} -match glob -result {1 {FAIL u1/Y (h) -> u2/B (sky130_fd_sc_hd__nand2_1): not a safe receiver pin for a header cell
FAIL u1/Y (h) -> u2/B (sky130_fd_sc_hd__nand2_1): Y still depends on B with s_b at 1
gating rules: 1 gated cells, 1 receivers, 2 findings in *header_nand.v}}

test gated_nets-2.13 {a gated output on another cell's sleep pin fails} -body {
    rule_check sleep_pin
} -match glob -result {1 {FAIL u1/Y (g) -> u2/S (cvg_inv_f_1): a gated output on a sleep pin
FAIL u1/Y (g) -> u3/B (sky130_fd_sc_hd__nand2_1): no other input is on sleep net s
gating rules: 2 gated cells, 2 receivers, 2 findings in *sleep_pin.v}}

test gated_nets-2.14 {a flop whose output is no function of its inputs fails where the difference cannot be taken} -body {
    rule_check flop
} -match glob -result {1 {FAIL u1/Y (g) -> u2/D (sky130_fd_sc_hd__dfrtp_1): not a safe receiver pin for a footer cell
FAIL u1/Y (g) -> u2/D (sky130_fd_sc_hd__dfrtp_1): the Boolean difference cannot be taken: Q = IQ names a pin that is not an input
gating rules: 1 gated cells, 1 receivers, 2 findings in *flop.v}}

test gated_nets-2.15 {a receiver function that cannot be parsed fails} -body {
    rule_check footer [file join $netlists receiver.lib]
} -match glob -result {1 {FAIL u1/Y (g) -> u2/A (sky130_fd_sc_hd__nand2_1): the Boolean difference cannot be taken: Y = !(A&B: unbalanced parentheses
gating rules: 1 gated cells, 1 receivers, 1 findings in *footer.v}}

# Netlists that cannot be read
test gated_nets-3.1 {a missing netlist fails} -body {
    first_line [run_script $script rules [file join $scratch none.v]]
} -match glob -result {1 {FAIL cannot read netlist *none.v}}

test gated_nets-3.2 {a statement the reader does not follow fails} -body {
    rule_check garbled
} -match glob -result {1 {FAIL *garbled.v: cannot parse: assign y = g}}

test gated_nets-3.3 {a cell that no Liberty holds fails} -body {
    rule_check unknown
} -result {1 {FAIL u2 is a nokit_nand2_1, which no Liberty read here holds}}

test gated_nets-3.4 {two modules in one file fail} -body {
    rule_check two_modules
} -match glob -result {1 {FAIL *two_modules.v holds more than one module (first, second)}}

test gated_nets-3.5 {a netlist without a gated cell fails} -body {
    rule_check ungated
} -match glob -result {1 {gating rules: 0 gated cells, 0 receivers, 0 findings in *ungated.v
FAIL no gated cell in *ungated.v}}

test gated_nets-3.23 {a module without instances fails as ungated} -body {
    rule_check empty
} -match glob -result {1 {gating rules: 0 gated cells, 0 receivers, 0 findings in *empty.v
FAIL no gated cell in *empty.v}}

test gated_nets-3.6 {a gated cell with an open sleep pin fails} -body {
    rule_check no_sleep
} -result {1 {FAIL u1 (cvg_inv_f_1) has nothing on S}}

test gated_nets-3.7 {a gated cell with an empty sleep connection fails} -body {
    rule_check open_sleep
} -result {1 {FAIL u1 (cvg_inv_f_1) has nothing on S}}

test gated_nets-3.8 {a statement ahead of the module fails} -body {
    rule_check outside
} -match glob -result {1 {FAIL *outside.v: statement outside a module: wire stray}}

test gated_nets-3.22 {a connection on a pin that the cell lacks fails} -body {
    rule_check wrong_pin
} -result {1 {FAIL u2 (sky130_fd_sc_hd__nand2_1) has no pin C}}

test gated_nets-3.9 {a connection list the reader cannot split fails} -body {
    set path [file join $scratch concatenation.v]
    write_text $path "module concatenation (input a, input s, output y);\n    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(y), {a, s});\nendmodule\n"
    first_line [run_script $script rules $path]
} -match glob -result {1 {FAIL *concatenation.v: cannot read the connections of u1: *\{a, s\}*}}

test gated_nets-3.10 {a wrong command prints its usage} -body {
    printed [run_script $script sleep [file join $netlists chain.v]]
} -result {2 {usage: tclsh scripts/gated_nets.tcl rules NETLIST ?LIBERTY ...? | probes NETLIST FILE}}

# Liberty files that cannot be used
test gated_nets-3.11 {a missing kit Liberty fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch
} -body {
    first_line [rule_check chain]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {1 {FAIL Liberty file *sky130_fd_sc_hd__tt_025C_1v80.lib not found}}

test gated_nets-3.21 {a run without PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    rule_check chain
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {FAIL PDK_ROOT is not set}}

test gated_nets-3.12 {a Liberty without the library's cells fails on the first cell it lacks} -body {
    rule_check footer [file join $root lib cvg_tt_025C_1v80.lib]
} -result {1 {FAIL u2 is a sky130_fd_sc_hd__nand2_1, which no Liberty read here holds}}

source [file join $root $script]
set kit_liberty [lindex [gated_nets::default_libraries] 0]
foreach {number name message} {
    13 garbled {FAIL *garbled.lib ends inside a group}
    14 no_direction {FAIL *no_direction.lib: pin A of cvg_inv_f_1 has no direction}
    15 no_three_state {FAIL the Liberty gives cvg_inv_f_1/Y no three_state}
    16 bad_three_state {FAIL cvg_inv_f_1/Y three_state: unbalanced parentheses}
    17 outside_pin {FAIL cvg_inv_f_1/Y three_state "A&!S&T" names a pin that is not an input}
    18 both_levels {FAIL cvg_inv_f_1/Y three_state "A" does not float the output at one level of S}
    19 wrong_level {FAIL cells.tcl makes cvg_inv_f_1 a footer cell, but its Liberty floats Y at S=1}
} {
    test gated_nets-3.$number "a cvg Liberty with [string map {_ { }} $name] fails" -body {
        rule_check and2 $kit_liberty [file join $netlists $name.lib]
    } -match glob -result [list 1 $message]
}

test gated_nets-3.20 {a header cell whose Liberty floats it at S_B=0 fails} -body {
    set path [file join $scratch header_level.lib]
    write_text $path [string map {cvg_inv_f_1 cvg_nor2_h_1 {pin (S)} {pin (B) { direction : input; }
        pin (S_B)} {"A&S"} {"!A&!B&!S_B"}} [read_text [file join $netlists wrong_level.lib]]]
    rule_check header $kit_liberty $path
} -result {1 {FAIL cells.tcl makes cvg_nor2_h_1 a header cell, but its Liberty floats Y at S_B=0}}

# Liberty functions
foreach {number function levels value} {
    1 {A B + C'} {A 1 B 1 C 1} 1
    2 {A B + C'} {A 1 B 0 C 1} 0
    3 {A B + C'} {A 0 B 0 C 0} 1
    4 {A|B&C} {A 1 B 0 C 0} 1
    5 {A|B&C} {A 0 B 1 C 0} 0
    6 {!A&B} {A 0 B 0} 0
    7 {A^B&C} {A 1 B 1 C 0} 0
    8 {A^B&C} {A 1 B 0 C 1} 1
    9 {A*B+0} {A 1 B 1} 1
    10 {!(A1 | 1)} {A1 0} 0
} {
    test gated_nets-5.$number "the Liberty function $function at $levels is $value" -body {
        expr {!![gated_nets::evaluate [gated_nets::expression $function] $levels]}
    } -result $value
}

foreach {number function message} {
    11 {A B)} {cannot parse the function "A B)"}
    12 {A & } {unexpected ""}
    13 {A # B} {cannot parse the function "A # B"}
} {
    test gated_nets-5.$number "the Liberty function \"$function\" fails" -body {
        failure {gated_nets::expression $function}
    } -result $message
}

test gated_nets-5.14 {every assignment of three names is listed once} -body {
    set assignments [gated_nets::assignments {A B C}]
    list [llength $assignments] [llength [lsort -unique $assignments]] [lindex $assignments 5]
} -result {8 8 {A 1 B 0 C 1}}

# Testbench probes
test gated_nets-4.1 {probes count each gated output that is neither 0 nor 1} -body {
    set path [file join $scratch chain_probes.vh]
    set result [run_script $script probes [file join $netlists chain.v] $path]
    set text [read_text $path]
    set found {}
    foreach line {
        "integer floating_count [0:1];"
        "for (gated_index = 0; gated_index <= 1; gated_index = gated_index + 1)"
        "if (dut.u1.Y !== 1'b0 && dut.u1.Y !== 1'b1) begin"
        "floating_count[0] = floating_count[0] + 1;"
        "if (dut.u2.Y !== 1'b0 && dut.u2.Y !== 1'b1) begin"
        "floating_count[1] = floating_count[1] + 1;"
        "\"u2\", \"in3\", floating_count[1]);"
    } {
        lappend found [expr {[string first $line $text] >= 0}]
    }
    list $result [regexp -all {asleep = 1;} $text] $found
} -match glob -result {{0 {probes: 2 gated outputs of *chain.v in *chain_probes.vh}} 2 {1 1 1 1 1 1 1}}

test gated_nets-4.2 {an escaped instance name is referenced with its escape} -body {
    set path [file join $scratch header_probes.vh]
    run_script $script probes [file join $netlists header.v] $path
    expr {[string first "dut.\\u1.gate .Y !== 1'b0" [read_text $path]] >= 0}
} -result 1

test gated_nets-4.3 {probes of a netlist without a gated cell fail} -body {
    printed [run_script $script probes [file join $netlists ungated.v] [file join $scratch none.vh]]
} -result {1 {FAIL no gated cell in module ungated}}

file delete -force $scratch
cleanupTests
