# Comparator block: simulation against the RTL, gating rules and timing of the routed netlist

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder block]
set block [file join $root block comparator]
set hand [file join $block netlist comparator_gated.v]
set built [file join $root build block]
set routed [file join $built 6_final.v]
set spef [file join $built 6_final.spef]
set finish [file join $built work reports sky130hd comparator base 6_finish.rpt]

# Simulate one netlist against the RTL
proc simulate {netlist name} {
    global scratch
    require_tool iverilog
    puts "  simulating $name"
    flush stdout
    return [printed [run_script block/comparator/tb/simulate.tcl $netlist [file join $scratch $name]]]
}

# Time one netlist at one corner
proc timing {corner netlist spef {sdc ""}} {
    global root
    require_tool sta
    foreach path [list $netlist $spef] {
        if {![file readable $path]} {
            error "$path is missing; run make block first"
        }
    }
    set ::env(CORNER) $corner
    set ::env(NETLIST) $netlist
    set ::env(SPEF) $spef
    if {$sdc ne ""} {
        set ::env(SDC) $sdc
    }
    puts "  timing $netlist at $corner"
    flush stdout
    set code [catch {exec sta -no_splash -exit [file join $root block comparator flow timing.tcl] 2>@1} output]
    foreach name {CORNER NETLIST SPEF SDC} {
        unset -nocomplain ::env($name)
    }
    return [list $code [lsearch -all -inline -regexp [split $output \n] {^(FAIL )?timing:}]]
}

# The summary line and each gated output's count
proc floating_counts {output} {
    set counts {}
    foreach {-> instance count} [regexp -all -inline -line {^  (\S+) +cvg_\S+ asleep on \S+ +was z or x in (\d+) vectors$} $output] {
        dict set counts $instance $count
    }
    return $counts
}

# The routed netlist must exist; a missing one fails every test that reads it
test block-0.1 {make block has written the routed netlist and its parasitics} -body {
    list [file readable $routed] [file readable $spef] [file readable $finish]
} -result {1 1 1}

# Simulation against the RTL
test block-1.1 {the hand-gated netlist matches the RTL on every input pair} -body {
    set hand_result [simulate $hand hand]
    list [lindex $hand_result 0] [lsearch -inline [split [lindex $hand_result 1] \n] comparator:*]
} -result {0 {comparator: 65536 vectors, 0 mismatches, 63648 with a floating (z or x) gated net}}

test block-1.2 {the routed netlist matches the RTL on every input pair} -body {
    set routed_result [simulate $routed routed]
    list [lindex $routed_result 0] [lsearch -inline [split [lindex $routed_result 1] \n] comparator:*]
} -result {0 {comparator: 65536 vectors, 0 mismatches, 63648 with a floating (z or x) gated net}}

# u_ng32 floats when lt3 = 1 and gt2 = 0, a quarter of three quarters of the pairs.
# u_e_lo floats when the upper nibbles differ, 15 of 16 pairs. u_ng_lo floats when
# they differ and the lower nibble of a is at most b's, 136 of 256.
test block-1.3 {floating counts agree with the counts by hand} -body {
    set counts [floating_counts [lindex $hand_result 1]]
    list [dict get $counts u_ng32] [expr {65536 / 4 * 3 / 4}] \
        [dict get $counts u_e_lo] [expr {65536 * 15 / 16}] \
        [dict get $counts u_ng_lo] [expr {65536 * 15 / 16 * 136 / 256}] [dict size $counts]
} -result {12288 12288 61440 61440 32640 32640 8}

test block-1.4 {a header cell asleep on the complement of its side input fails} -body {
    set path [file join $scratch header_polarity.v]
    set text [read_text $hand]
    if {![regsub {\.S_B\(ne_hi\), \.Y\(ng_lo_gated\)} $text {.S_B(e_hi), .Y(ng_lo_gated)} text]} {
        error "u_ng_lo does not sleep on ne_hi in $hand"
    }
    write_text $path $text
    lassign [simulate $path polarity] code output
    list $code [regexp -line {^comparator: 65536 vectors, 2176 mismatches,} $output] \
        [regexp -line {^FAIL simulation of .*header_polarity.v$} $output]
} -result {1 1 1}

test block-1.5 {a missing netlist fails} -body {
    lassign [simulate [file join $scratch none.v] missing] code output
    list $code [regexp -line {^FAIL cannot read netlist .*none.v$} $output] \
        [regexp -line {^FAIL simulation of .*none.v: no probes$} $output]
} -result {1 1 1}

test block-1.6 {a wrong call prints its usage} -body {
    printed [run_script block/comparator/tb/simulate.tcl $hand]
} -result {2 {usage: tclsh block/comparator/tb/simulate.tcl NETLIST FOLDER}}

test block-1.7 {a netlist that Icarus cannot compile fails} -body {
    set path [file join $scratch unknown_cell.v]
    write_text $path [string map {sky130_fd_sc_hd__or2_1 nokit_or2_1} [read_text $hand]]
    lassign [simulate $path unknown] code output
    list $code [regexp -line {^FAIL iverilog: .*nokit_or2_1} $output]
} -result {1 1}

# Gating rules of the routed netlist
test block-2.1 {the routed netlist keeps every gating rule} -body {
    printed [run_script scripts/gated_nets.tcl rules $routed]
} -match glob -result {0 {gating rules: 8 gated cells, 6 receivers, 0 findings in *6_final.v}}

test block-2.2 {a buffer on one sleep net of the routed netlist fails the rule check and passes the simulation} -body {
    require_tool patch
    set copy [file join $scratch sleep_buffer]
    file mkdir [file join $copy build block]
    set path [file join $copy build block 6_final.v]
    file copy -force $routed $path
    exec patch -p1 -s -d $copy < [file join $root tests faults sleep_buffer.patch]
    lassign [simulate $path sleep_buffer_simulation] code output
    list [printed [run_script scripts/gated_nets.tcl rules $path]] $code \
        [lsearch -inline -regexp [split $output \n] {^comparator: }]
} -match glob -result {{1 {FAIL u_ng54/Y (ng54_gated) -> u_g54/A (cvg_inv_f_1) -> u_g54/Y (g54_gated) -> u_r_hi/A (sky130_fd_sc_hd__nand2_1): no other input is on sleep net e76
gating rules: 8 gated cells, 6 receivers, 1 findings in *sleep_buffer/build/block/6_final.v}} 0 {comparator: 65536 vectors, 0 mismatches, * with a floating (z or x) gated net}}

# Timing of the routed netlist
foreach {number corner} {1 tt_025C_1v80 2 ss_100C_1v60} {
    test block-3.$number "every wake-up path is timed and the period is met at $corner" -body {
        lassign [timing $corner $routed $spef] code lines
        set timed($corner) $lines
        list $code [llength [lsearch -all $lines "timing: $corner wake-up *"]] \
            [llength [lsearch -all $lines "timing: $corner worst *"]] [lsearch -all -inline $lines FAIL*]
    } -result {0 8 1 {}}
}

test block-3.3 {the typical worst slack agrees with the flow's own report} -body {
    if {![regexp -line {^worst slack max (\S+)$} [read_text $finish] -> flow]} {
        error "$finish gives no worst slack"
    }
    if {![regexp {slack (\S+) ns} [lsearch -inline $timed(tt_025C_1v80) "timing: * worst *"] -> ours]} {
        error "no worst slack at tt"
    }
    expr {abs($ours - $flow) <= 0.006}
} -result 1

test block-3.4 {a disabled sleep arc loses the wake-up path and fails} -body {
    set sdc [file join $scratch disabled.sdc]
    write_text $sdc "[read_text [file join $block flow constraint.sdc]]\nset_disable_timing -from S -to Y \[get_cells u_g6\]\n"
    lassign [timing tt_025C_1v80 $routed $spef $sdc] code lines
    list $code [lsearch -all -inline $lines FAIL*]
} -result {1 {{FAIL timing: tt_025C_1v80 no wake-up path through u_g6}}}

# The period just under and just over the worst arrival at tt
foreach {number offset code failures} {5 -0.002 1 {{FAIL timing: tt_025C_1v80 misses the period}} 6 0.002 0 {}} {
    test block-3.$number "a period [expr {$offset < 0 ? {under} : {over}}] the worst arrival by 2 ps" -body {
        if {![regexp {arrival (\S+) ns} [lsearch -inline $timed(tt_025C_1v80) "timing: * worst *"] -> arrival]} {
            error "no worst arrival at tt"
        }
        set text [read_text [file join $block flow constraint.sdc]]
        regsub {create_clock -name vclk -period \S+} $text \
            "create_clock -name vclk -period [format %.3f [expr {$arrival + $offset}]]" text
        set sdc [file join $scratch period.sdc]
        write_text $sdc $text
        lassign [timing tt_025C_1v80 $routed $spef $sdc] result lines
        list $result [lsearch -all -inline $lines FAIL*]
    } -result [list $code $failures]
}

test block-3.7 {missing parasitics fail} -body {
    lindex [timing tt_025C_1v80 $routed [file join $scratch none.spef]] 0
} -returnCodes error -match glob -result {*none.spef is missing; run make block first}

test block-3.8 {parasitics that sta cannot read fail} -body {
    set path [file join $scratch garbled.spef]
    write_text $path "*SPEF garbled\n"
    lindex [timing tt_025C_1v80 $routed $path] 0
} -result 1

test block-3.9 {a netlist without a gated cell fails} -body {
    timing tt_025C_1v80 [file join $cases block ungated.v] [file join $cases block ungated.spef]
} -result {1 {{timing: tt_025C_1v80 worst a[0] to eq arrival 0.249 ns slack 2.251 ns} {FAIL timing: tt_025C_1v80 finds no gated cell}}}

test block-3.10 {a corner that the library does not have fails} -body {
    timing nokit $routed $spef
} -result {1 {{FAIL timing: unknown corner nokit (known: tt_025C_1v80 ss_100C_1v60)}}}

file delete -force $scratch
cleanupTests
