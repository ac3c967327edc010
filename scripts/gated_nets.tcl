# Gated nets of a netlist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root char corners.tcl]
source [file join $root char liberty_read.tcl]

namespace eval gated_nets {
    # Receiver pins whose every transistor sits in a stack that the side input cuts
    variable safe_receivers {
        footer {nand2 {A B} nand3 {A B C} and2 {A B} and3 {A B C}}
        header {nor2 {A B} nor3 {A B C} or2 {A B} or3 {A B C}}
    }
}

# The kit's typical Liberty and the library's own
proc gated_nets::default_libraries {} {
    return [list [corners::kit_liberty tt_025C_1v80] [file join $::root lib cvg_tt_025C_1v80.lib]]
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

# The netlist's cells in the Liberty files, each pin with its direction, function and
# three_state; only those cells are parsed, because the kit's file takes seconds whole
proc gated_nets::read_libraries {paths names} {
    set cells {}
    foreach path $paths {
        foreach cell [liberty_read::read_cells $path $names] {
            set name [lindex $cell 1 0]
            set pins {}
            foreach pin [liberty_read::children $cell pin] {
                set attributes [lindex $pin 2]
                if {![dict exists $attributes direction]} {
                    error "$path: pin [lindex $pin 1 0] of $name has no direction"
                }
                dict set pins [lindex $pin 1 0] [dict filter $attributes key direction function three_state]
            }
            foreach pin [liberty_read::children $cell pg_pin] {
                dict set pins [lindex $pin 1 0] {direction supply}
            }
            dict set cells $name $pins
        }
    }
    return $cells
}

# Pins of one direction of a Liberty cell
proc gated_nets::cell_pins {pins direction} {
    return [dict keys [dict filter $pins script {pin attributes} {
        expr {[dict get $attributes direction] eq $direction}
    }]]
}

# Each instance's Liberty pins; a cell that no Liberty holds is an error
proc gated_nets::instance_pins {netlist cells} {
    set result {}
    dict for {instance info} [dict get $netlist instances] {
        set cell [dict get $info cell]
        if {![dict exists $cells $cell]} {
            error "$instance is a $cell, which no Liberty read here holds"
        }
        dict set result $instance [dict get $cells $cell]
    }
    return $result
}

# Input pins on each net, as a list of instance and pin; a pin that the cell's
# Liberty lacks is an error
proc gated_nets::loads {netlist pins} {
    set loads {}
    dict for {instance info} [dict get $netlist instances] {
        set inputs [cell_pins [dict get $pins $instance] input]
        dict for {pin net} [dict get $info pins] {
            if {![dict exists $pins $instance $pin]} {
                error "$instance ([dict get $info cell]) has no pin $pin"
            }
            if {$pin in $inputs} {
                dict lappend loads $net [list $instance $pin]
            }
        }
    }
    return $loads
}

# The gated instances, each with its cell, kind, sleep pin and net, and output pin and net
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
            sleep_pin [dict get $definition sleep] \
            sleep [dict get $pins [dict get $definition sleep]] \
            output [dict get $definition output] \
            net [dict get $pins [dict get $definition output]]]
    }
    return $gated
}

# A Liberty function as a Tcl expression over the array bits
proc gated_nets::expression {function} {
    variable tokens [regexp -all -inline {[A-Za-z_]\w*|[01]|[!'&*|+^()]|\S} $function]
    variable position 0
    set result [parse_or]
    if {$position < [llength $tokens]} {
        error "cannot parse the function \"$function\""
    }
    return $result
}

proc gated_nets::token {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc gated_nets::parse_or {} {
    variable position
    set left [parse_and]
    while {[token] in {| +}} {
        incr position
        set left "($left || [parse_and])"
    }
    return $left
}

# Liberty takes a space between two operands as an AND
proc gated_nets::parse_and {} {
    variable position
    set left [parse_xor]
    while 1 {
        if {[token] in {& *}} {
            incr position
        } elseif {![regexp {^([A-Za-z_]\w*|[01(!])$} [token]]} {
            return $left
        }
        set left "($left && [parse_xor])"
    }
}

proc gated_nets::parse_xor {} {
    variable position
    set left [parse_unary]
    while {[token] eq "^"} {
        incr position
        set left "($left ^ [parse_unary])"
    }
    return $left
}

proc gated_nets::parse_unary {} {
    variable position
    set token [token]
    if {$token eq "!"} {
        incr position
        return "(!([parse_unary]))"
    }
    incr position
    if {$token in {0 1}} {
        set operand $token
    } elseif {[regexp {^[A-Za-z_]\w*$} $token]} {
        set operand "\$bits($token)"
    } elseif {$token eq "("} {
        set operand [parse_or]
        if {[token] ne ")"} {
            error "unbalanced parentheses"
        }
        incr position
    } else {
        error "unexpected \"$token\""
    }
    while {[token] eq "'"} {
        incr position
        set operand "(!($operand))"
    }
    return $operand
}

# Evaluate a compiled function for one set of pin levels
proc gated_nets::evaluate {compiled levels} {
    array set bits $levels
    return [expr $compiled]
}

# Every assignment of 0 and 1 to the names, as a list of dicts
proc gated_nets::assignments {names} {
    set result [list {}]
    foreach name $names {
        set next {}
        foreach partial $result {
            lappend next [dict set partial $name 0] [dict set partial $name 1]
        }
        set result $next
    }
    return $result
}

# The level of the sleep pin at which a gated cell's output floats, from its
# three_state in the Liberty; it must agree with the cell's kind in cells.tcl
proc gated_nets::asleep_level {cell pins} {
    set definition [dict get $::cvg_cells $cell]
    set sleep [dict get $definition sleep]
    set output [dict get $definition output]
    if {![dict exists $pins $output three_state]} {
        error "the Liberty gives $cell/$output no three_state"
    }
    set three_state [dict get $pins $output three_state]
    if {[catch {expression $three_state} compiled]} {
        error "$cell/$output three_state: $compiled"
    }
    set others [lsearch -all -inline -exact -not [cell_pins $pins input] $sleep]
    set levels {}
    foreach level {0 1} {
        foreach levels_of_others [assignments $others] {
            if {[catch {evaluate $compiled [dict set levels_of_others $sleep $level]} floats]} {
                error "$cell/$output three_state \"$three_state\" names a pin that is not an input"
            }
            if {$floats} {
                lappend levels $level
                break
            }
        }
    }
    if {[llength $levels] != 1} {
        error "$cell/$output three_state \"$three_state\" does not float the output at one level of $sleep"
    }
    set expected [dict get {footer 0 header 1} [dict get $definition kind]]
    if {$levels != $expected} {
        error "cells.tcl makes $cell a [dict get $definition kind] cell, but its Liberty floats $output at $sleep=$levels"
    }
    return $levels
}

# Outputs of a receiver that still follow the gated net while the sleep net holds
# its asleep level; a function that cannot be evaluated is an error
proc gated_nets::following_outputs {pins connections net sleep level} {
    set gated_pins {}
    set fixed {}
    set free {}
    foreach pin [cell_pins $pins input] {
        set connected [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
        if {$connected eq $sleep} {
            dict set fixed $pin $level
        } elseif {$connected eq $net} {
            lappend gated_pins $pin
        } else {
            lappend free $pin
        }
    }
    set following {}
    foreach output [cell_pins $pins output] {
        if {![dict exists $pins $output function]} {
            error "$output has no function"
        }
        set function [dict get $pins $output function]
        if {[catch {expression $function} compiled]} {
            error "$output = $function: $compiled"
        }
        foreach levels [assignments $free] {
            set values {}
            foreach gated_level {0 1} {
                set all [dict merge $fixed $levels]
                foreach pin $gated_pins {
                    dict set all $pin $gated_level
                }
                if {[catch {evaluate $compiled $all} value]} {
                    error "$output = $function names a pin that is not an input"
                }
                lappend values [expr {!!$value}]
            }
            if {[lindex $values 0] != [lindex $values 1]} {
                lappend following $output
                break
            }
        }
    }
    return $following
}

# Check one kit cell that a gated net reaches
proc gated_nets::receiver_findings {netlist pins path gated_info receiver pin} {
    variable safe_receivers
    set cell [dict get $netlist instances $receiver cell]
    set connections [dict get $netlist instances $receiver pins]
    set kind [dict get $gated_info kind]
    set sleep [dict get $gated_info sleep]
    set where "$path -> $receiver/$pin ($cell)"
    set findings {}

    # Refuse pins off the safe list
    set family [expr {[regexp {^sky130_fd_sc_hd__([a-z0-9]+)_\d+$} $cell -> name] ? $name : ""}]
    set safe [dict get $safe_receivers $kind]
    if {![dict exists $safe $family] || $pin ni [dict get $safe $family]} {
        lappend findings "$where: not a safe receiver pin for a $kind cell"
    }

    # Find the side input on the sleep net, which must hold the output
    set side {}
    foreach input [cell_pins [dict get $pins $receiver] input] {
        if {[dict exists $connections $input] && [dict get $connections $input] eq $sleep} {
            lappend side $input
        }
    }
    if {![llength $side]} {
        lappend findings "$where: no other input is on sleep net $sleep"
        return $findings
    }
    set level [dict get $gated_info level]
    if {[catch {following_outputs [dict get $pins $receiver] $connections \
            [dict get $connections $pin] $sleep $level} following]} {
        lappend findings "$where: the Boolean difference cannot be taken: $following"
        return $findings
    }
    foreach output $following {
        lappend findings "$where: $output still depends on $pin with $sleep at $level"
    }
    return $findings
}

# Why a gated cell may not load another on this pin, or nothing where it may
proc gated_nets::gated_load_fault {load driver pin} {
    if {$pin eq [dict get $load sleep_pin]} {
        return "a gated output on a sleep pin"
    }
    if {[dict get $load kind] ne [dict get $driver kind]} {
        return "a [dict get $load kind] cell under a [dict get $driver kind] cell"
    }
    if {[dict get $load sleep] ne [dict get $driver sleep]} {
        return "asleep on [dict get $load sleep], not on [dict get $driver sleep]"
    }
    return ""
}

# Follow each gated output to its receivers, through gated loads of the same kind on
# the same sleep net, starting from cells that no such load feeds
proc gated_nets::rule_findings {netlist cells} {
    set pins [instance_pins $netlist $cells]
    set loads [loads $netlist $pins]
    set gated [gated $netlist]
    set ports [dict get $netlist ports]
    dict for {instance info} $gated {
        dict set gated $instance level [asleep_level [dict get $info cell] [dict get $pins $instance]]
    }

    # Start from chain heads
    set fed {}
    dict for {instance info} $gated {
        if {![dict exists $loads [dict get $info net]]} {
            continue
        }
        foreach load [dict get $loads [dict get $info net]] {
            lassign $load receiver pin
            if {[dict exists $gated $receiver]
                    && [gated_load_fault [dict get $gated $receiver] $info $pin] eq ""} {
                lappend fed $receiver
            }
        }
    }
    set everyone [dict keys $gated]
    set order [concat [lmap instance $everyone {
        if {$instance in $fed} continue
        set instance
    }] $everyone]

    set findings {}
    set receivers 0
    set visited {}
    foreach start $order {
        if {$start in $visited} {
            continue
        }
        lappend visited $start
        set start_info [dict get $gated $start]
        set queue [list [list $start "$start/[dict get $start_info output] ([dict get $start_info net])"]]
        while {[llength $queue]} {
            set queue [lassign $queue head]
            lassign $head driver path
            set info [dict get $gated $driver]
            set net [dict get $info net]
            if {[dict exists $ports $net]} {
                lappend findings "$path reaches port $net"
            }
            if {![dict exists $loads $net]} {
                if {![dict exists $ports $net]} {
                    lappend findings "$path has no load"
                }
                continue
            }
            foreach load [dict get $loads $net] {
                lassign $load receiver pin
                if {![dict exists $gated $receiver]} {
                    incr receivers
                    lappend findings {*}[receiver_findings $netlist $pins $path $info $receiver $pin]
                    continue
                }
                set other [dict get $gated $receiver]
                set where "$path -> $receiver/$pin ([dict get $other cell])"
                set fault [gated_load_fault $other $info $pin]
                if {$fault ne ""} {
                    lappend findings "$where: $fault"
                } elseif {$receiver ni $visited} {
                    lappend visited $receiver
                    lappend queue [list $receiver "$where -> $receiver/[dict get $other output] ([dict get $other net])"]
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
    if {$command eq "rules" && [llength $arguments] >= 2} {
        set netlist [read_netlist $netlist_path]
        set liberty_paths [lrange $arguments 2 end]
        if {![llength $liberty_paths]} {
            set liberty_paths [default_libraries]
        }
        set names [lsort -unique [lmap info [dict values [dict get $netlist instances]] {dict get $info cell}]]
        set result [rule_findings $netlist [read_libraries $liberty_paths $names]]
        foreach finding [dict get $result findings] {
            puts "FAIL $finding"
        }
        set count [llength [dict get $result findings]]
        puts "gating rules: [dict get $result gated] gated cells, [dict get $result receivers] receivers, $count findings in $netlist_path"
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
    puts stderr "usage: tclsh scripts/gated_nets.tcl rules NETLIST ?LIBERTY ...? | probes NETLIST FILE"
    return 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gated_nets::main $argv} status]} {
        puts "FAIL $status"
        exit 1
    }
    exit $status
}
