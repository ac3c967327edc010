# Gated nets of a netlist: the sleep-net check and the testbench probes

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder gated_nets]
set netlists [file join $cases gated_nets]
set script scripts/gated_nets.tcl

# Run the sleep-net check on one case
proc sleep_check {name} {
    global netlists script
    return [printed [run_script $script sleep [file join $netlists $name.v]]]
}

# Legal netlists
test gated_nets-1.1 {the hand-gated comparator passes} -body {
    run_script $script sleep [file join $root block comparator netlist comparator_gated.v]
} -match glob -result {0 {sleep nets: 8 gated cells, 8 receivers, 0 findings in *comparator_gated.v}}

test gated_nets-1.2 {a footer chain into a NAND on the sleep net passes} -body {
    sleep_check chain
} -match glob -result {0 {sleep nets: 2 gated cells, 2 receivers, 0 findings in *chain.v}}

test gated_nets-1.3 {a header cell with escaped names and a spaced bit select into a NOR passes} -body {
    sleep_check header
} -match glob -result {0 {sleep nets: 1 gated cells, 1 receivers, 0 findings in *header.v}}

test gated_nets-1.4 {two gated cells of one kind and net that drive each other pass} -body {
    sleep_check loop
} -match glob -result {0 {sleep nets: 2 gated cells, 2 receivers, 0 findings in *loop.v}}

# Findings
test gated_nets-2.1 {a buffered sleep net fails at its receiver} -body {
    sleep_check split
} -match glob -result {1 {FAIL u1: u1/Y (g) drives u3/A, and no other input of u3 is on sleep net s
sleep nets: 1 gated cells, 1 receivers, 1 findings in *split.v}}

test gated_nets-2.2 {a gated output on a port bit fails} -body {
    sleep_check port
} -match glob -result {1 {FAIL u1: u1/Y (y\[0\]) reaches port y\[0\]
sleep nets: 1 gated cells, 1 receivers, 1 findings in *port.v}}

test gated_nets-2.3 {a footer cell into a header cell fails} -body {
    sleep_check kinds
} -match glob -result {1 {FAIL u1: u1/Y (g) drives u2/A, a header cell under a footer cell
sleep nets: 2 gated cells, 1 receivers, 1 findings in *kinds.v}}

test gated_nets-2.4 {a gated load asleep on another net fails} -body {
    sleep_check nets
} -match glob -result {1 {FAIL u1: u1/Y (g) drives u2/A, asleep on t and not on s
sleep nets: 2 gated cells, 1 receivers, 1 findings in *nets.v}}

test gated_nets-2.5 {a gated output with no load fails} -body {
    sleep_check unloaded
} -match glob -result {1 {FAIL u1: u1/Y (g) has no load
sleep nets: 1 gated cells, 0 receivers, 1 findings in *unloaded.v}}

test gated_nets-2.6 {a sleep net on the receiver's output, not an input, fails} -body {
    sleep_check receiver_output
} -match glob -result {1 {FAIL u1: u1/Y (g) drives u2/A, and no other input of u2 is on sleep net s
sleep nets: 1 gated cells, 1 receivers, 1 findings in *receiver_output.v}}

test gated_nets-2.7 {a gated output that only a port in the body's declarations takes fails} -body {
    sleep_check port_declared
} -match glob -result {1 {FAIL u1: u1/Y (y\[1\]) reaches port y\[1\]
sleep nets: 1 gated cells, 0 receivers, 1 findings in *port_declared.v}}

test gated_nets-2.8 {a port that inherits its direction in the module header is seen} -body {
    sleep_check port_continued
} -match glob -result {1 {FAIL u1: u1/Y (g) reaches port g
sleep nets: 1 gated cells, 1 receivers, 1 findings in *port_continued.v}}

# Inputs that cannot be read
test gated_nets-3.1 {a missing netlist fails} -body {
    first_line [run_script $script sleep [file join $scratch none.v]]
} -match glob -result {1 {FAIL cannot read netlist *none.v}}

test gated_nets-3.2 {a statement the reader does not follow fails} -body {
    sleep_check garbled
} -match glob -result {1 {FAIL *garbled.v: cannot parse: assign y = g}}

test gated_nets-3.3 {a cell that neither library holds fails} -body {
    sleep_check unknown
} -result {1 {FAIL u2 is a nokit_nand2_1, which neither the kit nor cells/cells.tcl holds}}

test gated_nets-3.4 {two modules in one file fail} -body {
    sleep_check two_modules
} -match glob -result {1 {FAIL *two_modules.v holds more than one module (first, second)}}

test gated_nets-3.5 {a netlist without a gated cell fails} -body {
    sleep_check ungated
} -match glob -result {1 {sleep nets: 0 gated cells, 0 receivers, 0 findings in *ungated.v
FAIL no gated cell in *ungated.v}}

test gated_nets-3.6 {a gated cell with an open sleep pin fails} -body {
    sleep_check no_sleep
} -result {1 {FAIL u1 (cvg_inv_f_1) has nothing on S}}

test gated_nets-3.10 {a gated cell with an empty sleep connection fails} -body {
    sleep_check open_sleep
} -result {1 {FAIL u1 (cvg_inv_f_1) has nothing on S}}

test gated_nets-3.11 {a statement ahead of the module fails} -body {
    sleep_check outside
} -match glob -result {1 {FAIL *outside.v: statement outside a module: wire stray}}

test gated_nets-3.7 {a missing kit Liberty fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch
} -body {
    first_line [sleep_check chain]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {1 {FAIL cannot read the kit's Liberty *sky130_fd_sc_hd__tt_025C_1v80.lib}}

test gated_nets-3.8 {a connection list the reader cannot split fails} -body {
    set path [file join $scratch concatenation.v]
    write_text $path "module concatenation (input a, input s, output y);\n    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(y), {a, s});\nendmodule\n"
    first_line [run_script $script sleep $path]
} -match glob -result {1 {FAIL *concatenation.v: cannot read the connections of u1: *\{a, s\}*}}

test gated_nets-3.9 {a wrong command prints its usage} -body {
    printed [run_script $script check [file join $netlists chain.v]]
} -result {2 {usage: tclsh scripts/gated_nets.tcl sleep NETLIST | probes NETLIST FILE}}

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
