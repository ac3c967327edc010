# Gated nets of a netlist
#
#   tclsh scripts/gated_nets.tcl sleep NETLIST        receivers' side inputs on each sleep net
#   tclsh scripts/gated_nets.tcl probes NETLIST FILE  testbench tasks that count floating outputs
#
# NETLIST is flat structural Verilog of kit cells and cvg cells, such as the hand-gated
# comparator or the flow's 6_final.v.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root char corners.tcl]

namespace eval gated_nets {
    variable kit_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        [dict get [corners::get tt_025C_1v80] kit]]
}

# Read one flat module: its ports and its instances with their pin nets
proc gated_nets::read_netlist {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Drop comments, keeping escaped names whole
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\mendmodule\M} $text "; endmodule ;" text

    set module ""
    set ports {}
    set instances {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> name header]} {
            if {$module ne ""} {
                error "$path holds more than one module ($module, $name)"
            }
            set module $name
            set ports [header_ports $header]
            continue
        }
        if {$statement eq "endmodule"} {
            continue
        }
        if {$module eq ""} {
            error "$path: statement outside a module: $statement"
        }
        if {[regexp {^(input|output|inout) (?:wire )?(?:\[(\d+):(\d+)\] )?(.+)$} $statement -> \
                direction msb lsb names]} {
            foreach name [split $names ","] {
                set ports [dict merge $ports [port_bits $name $direction $msb $lsb]]
            }
            continue
        }
        if {[regexp {^wire } $statement]} {
            continue
        }
        if {[regexp {^(\S+) (\\\S+|[A-Za-z_][\w$]*) ?\((.*)\)$} $statement -> cell instance body]} {
            set pins {}
            set rest [regsub -all {\.(\w+) ?\( ?((?:\\\S+ )?[^()]*?) ?\)} $body ""]
            if {[string trim $rest " ,"] ne ""} {
                error "$path: cannot read the connections of [normalise $instance]: $rest"
            }
            foreach {-> pin net} [regexp -all -inline {\.(\w+) ?\( ?((?:\\\S+ )?[^()]*?) ?\)} $body] {
                if {$net ne ""} {
                    dict set pins $pin [normalise $net]
                }
            }
            dict set instances [normalise $instance] [dict create cell $cell pins $pins]
            continue
        }
        error "$path: cannot parse: $statement"
    }
    if {$module eq ""} {
        error "$path holds no module"
    }
    return [dict create module $module ports $ports instances $instances]
}

# Ports declared in an ANSI module header; a header of bare names declares none
proc gated_nets::header_ports {header} {
    set ports {}
    set direction ""
    foreach item [split $header ","] {
        set item [string trim $item]
        if {[regexp {^(input|output|inout) (?:wire )?(?:\[(\d+):(\d+)\] ?)?(.+)$} $item -> \
                direction msb lsb name]} {
            set ports [dict merge $ports [port_bits $name $direction $msb $lsb]]
        } elseif {$direction ne ""} {
            set ports [dict merge $ports [port_bits $item $direction $msb $lsb]]
        }
    }
    return $ports
}

# One entry a bit of a port
proc gated_nets::port_bits {name direction msb lsb} {
    set name [normalise $name]
    if {$msb eq ""} {
        return [dict create $name $direction]
    }
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        dict set bits "$name\[$bit\]" $direction
    }
    return $bits
}

# Net and instance names without escapes or inner spaces
proc gated_nets::normalise {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string map {" " ""} $name]
}

# Output pins of every kit cell, from the typical Liberty
proc gated_nets::kit_outputs {} {
    variable kit_liberty
    if {![file readable $kit_liberty]} {
        error "cannot read the kit's Liberty $kit_liberty"
    }
    set channel [open $kit_liberty]
    set text [read $channel]
    close $channel
    set outputs {}
    set cell ""
    set pin ""
    foreach {-> cell_name pin_name direction} [regexp -all -inline \
            {cell \("([^"]+)"\)|pin \("([^"]+)"\)|direction : "(\w+)"} $text] {
        if {$cell_name ne ""} {
            set cell $cell_name
            dict set outputs $cell {}
        } elseif {$pin_name ne ""} {
            set pin $pin_name
        } elseif {$direction eq "output"} {
            dict lappend outputs $cell $pin
        }
    }
    return $outputs
}

# Each instance's output pins; a cell that neither library knows is an error
proc gated_nets::output_pins {netlist} {
    set kit [kit_outputs]
    set outputs {}
    dict for {instance info} [dict get $netlist instances] {
        set cell [dict get $info cell]
        if {[dict exists $::cvg_cells $cell]} {
            dict set outputs $instance [list [dict get $::cvg_cells $cell output]]
        } elseif {[dict exists $kit $cell]} {
            dict set outputs $instance [dict get $kit $cell]
        } else {
            error "$instance is a $cell, which neither the kit nor cells/cells.tcl holds"
        }
    }
    return $outputs
}

# Input pins on each net, as a list of instance and pin
proc gated_nets::loads {netlist outputs} {
    set loads {}
    dict for {instance info} [dict get $netlist instances] {
        dict for {pin net} [dict get $info pins] {
            if {$pin ni [dict get $outputs $instance]} {
                dict lappend loads $net [list $instance $pin]
            }
        }
    }
    return $loads
}

# The gated instances, each with its cell, kind, sleep net and output net
proc gated_nets::gated {netlist} {
    set gated {}
    dict for {instance info} [dict get $netlist instances] {
        set cell [dict get $info cell]
        if {![dict exists $::cvg_cells $cell]} {
            continue
        }
        set definition [dict get $::cvg_cells $cell]
        set pins [dict get $info pins]
        foreach pin [list [dict get $definition sleep] [dict get $definition output]] {
            if {![dict exists $pins $pin]} {
                error "$instance ($cell) has nothing on $pin"
            }
        }
        dict set gated $instance [dict create cell $cell kind [dict get $definition kind] \
            sleep [dict get $pins [dict get $definition sleep]] \
            output [dict get $definition output] \
            net [dict get $pins [dict get $definition output]]]
    }
    return $gated
}

# Follow each gated output to its receivers. A receiver must have another input on
# the gated cell's sleep net, and a gated load must be of the same kind on the same
# sleep net, whose own output is then followed. Returns findings, one line each.
proc gated_nets::sleep_findings {netlist} {
    set outputs [output_pins $netlist]
    set loads [loads $netlist $outputs]
    set gated [gated $netlist]
    set ports [dict get $netlist ports]
    set findings {}
    set receivers 0
    dict for {instance info} $gated {
        set sleep [dict get $info sleep]
        set queue [list [list $instance [dict get $info net]]]
        set seen [list $instance]
        while {[llength $queue]} {
            set queue [lassign $queue head]
            lassign $head driver net
            set from "$driver/[dict get $gated $driver output] ($net)"
            if {[dict exists $ports $net]} {
                lappend findings "$instance: $from reaches port $net"
            }
            if {![dict exists $loads $net]} {
                if {![dict exists $ports $net]} {
                    lappend findings "$instance: $from has no load"
                }
                continue
            }
            foreach load [dict get $loads $net] {
                lassign $load receiver pin
                if {[dict exists $gated $receiver]} {
                    set other [dict get $gated $receiver]
                    if {[dict get $other kind] ne [dict get $info kind]} {
                        lappend findings "$instance: $from drives $receiver/$pin, a [dict get $other kind] cell under a [dict get $info kind] cell"
                    } elseif {[dict get $other sleep] ne $sleep} {
                        lappend findings "$instance: $from drives $receiver/$pin, asleep on [dict get $other sleep] and not on $sleep"
                    } elseif {$receiver ni $seen} {
                        lappend seen $receiver
                        lappend queue [list $receiver [dict get $other net]]
                    }
                    continue
                }
                incr receivers
                set side {}
                dict for {other_pin other_net} [dict get $netlist instances $receiver pins] {
                    if {$other_net eq $sleep && $other_pin ni [dict get $outputs $receiver]} {
                        lappend side $other_pin
                    }
                }
                if {![llength $side]} {
                    lappend findings "$instance: $from drives $receiver/$pin, and no other input of $receiver is on sleep net $sleep"
                }
            }
        }
    }
    return [dict create gated [dict size $gated] receivers $receivers findings $findings]
}

# Testbench tasks: clear_gated zeroes the counts, check_gated marks a vector in which a
# gated output is z or x, report_gated prints the count for each gated output. A gated
# cell whose input floats gives x in the models, which counts as floating too.
proc gated_nets::probes {netlist path} {
    set gated [gated $netlist]
    if {![dict size $gated]} {
        error "no gated cell in module [dict get $netlist module]"
    }
    set lines [list "// Generated by scripts/gated_nets.tcl from module [dict get $netlist module]; do not edit"]
    set last [expr {[dict size $gated] - 1}]
    lappend lines "integer floating_count \[0:$last\];" "integer gated_index;" ""
    lappend lines "task clear_gated;" "begin"
    lappend lines "    for (gated_index = 0; gated_index <= $last; gated_index = gated_index + 1)"
    lappend lines "        floating_count\[gated_index\] = 0;" "end" "endtask" ""
    lappend lines "task check_gated;" "begin"
    set index 0
    dict for {instance info} $gated {
        set probe "dut.[reference $instance].[dict get $info output]"
        lappend lines "    if ($probe !== 1'b0 && $probe !== 1'b1) begin"
        lappend lines "        asleep = 1;" "        floating_count\[$index\] = floating_count\[$index\] + 1;" "    end"
        incr index
    }
    lappend lines "end" "endtask" "" "task report_gated;" "begin"
    set index 0
    dict for {instance info} $gated {
        lappend lines "    \$display(\"  %-12s [dict get $info cell] asleep on %-10s was z or x in %0d vectors\", \"$instance\", \"[dict get $info sleep]\", floating_count\[$index\]);"
        incr index
    }
    lappend lines "end" "endtask"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [dict size $gated]
}

# An instance name as a hierarchical reference
proc gated_nets::reference {instance} {
    if {[regexp {^[A-Za-z_][\w$]*$} $instance]} {
        return $instance
    }
    return "\\$instance "
}

proc gated_nets::main {arguments} {
    lassign $arguments command netlist_path output
    if {$command eq "sleep" && [llength $arguments] == 2} {
        set netlist [read_netlist $netlist_path]
        set result [sleep_findings $netlist]
        foreach finding [dict get $result findings] {
            puts "FAIL $finding"
        }
        set count [llength [dict get $result findings]]
        puts "sleep nets: [dict get $result gated] gated cells, [dict get $result receivers] receivers, $count findings in $netlist_path"
        if {![dict get $result gated]} {
            puts "FAIL no gated cell in $netlist_path"
            return 1
        }
        return [expr {$count > 0}]
    }
    if {$command eq "probes" && [llength $arguments] == 3} {
        set count [probes [read_netlist $netlist_path] $output]
        puts "probes: $count gated outputs of $netlist_path in $output"
        return 0
    }
    puts stderr "usage: tclsh scripts/gated_nets.tcl sleep NETLIST | probes NETLIST FILE"
    return 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gated_nets::main $argv} status]} {
        puts "FAIL $status"
        exit 1
    }
    exit $status
}
