# Wake-up against the enable tables

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root benches figures.tcl]
source [file join $root char arcs.tcl]
source [file join $root char liberty_read.tcl]

namespace eval wakeup {
    # Grid points of the bench, slew and load index: the first, fifth and last slews
    # at the lightest load, and the third slew at the third and fifth loads
    variable bench_points {{0 0} {4 0} {6 0} {2 2} {2 4}}

    # Allowance of a table entry over ngspice
    variable share 0.05
    variable least 2e-12

    # Settled start: the output is held at the other rail through the operating point
    # and let go just before the edge
    variable settled_edge 0.2e-9
    variable release_lead 50e-12
    variable release_ramp 10e-12

    # Toggled start, as the characteriser takes it: the output is held at the other rail
    # through the operating point and let go before the first time, the data pins that
    # differ from a driven state step to it together at the first time and back after
    # the driven time, and the sleep pin's edge starts as the return's ramp ends. The
    # driven time grows with the load, so that the output reaches its rail.
    variable toggle_first 0.3e-9
    variable toggle_driven 0.5e-9
    variable toggle_driven_per_farad 1e5

    # Starts after activity, on the sleep pin's arcs at their own grid points: from the
    # operating point of the floating state, with no hold, the data pins step to the
    # nearest driven state and back eight times, floating 2 ns between returns, and the
    # sleep pin's edge starts 0.3 ns after the last return starts; once with 50 ps ramps
    # and once with ramps at the table's first slew
    variable activity_points {{0 0} {4 0} {6 0} {6 2}}
    variable activity_returns 8
    variable activity_floating 2e-9
    variable activity_wait 0.3e-9
    variable activity_ramp 50e-12

    # Starts with the inputs together, on the sleep pin's arcs at the first and last slews
    # at the lightest load and the last slew at the third load: the toggled start and
    # the start after eight returns with 50 ps ramps, each from every driven state, with
    # all the data pins that differ from the side state stepping on the same edges
    variable together_points {{0 0} {6 0} {6 2}}

    # Time after the input ramp for the output to settle, and the share of the supply
    # within which it must end at its rail
    variable settle 1.5e-9
    variable settle_per_farad 1e5
    variable settled_share 0.02
}

# Read a Liberty number, refusing anything but a finite value
proc wakeup::liberty_number {text where} {
    return [figures::number [string trim $text] $where]
}

# Read one 2-D table of a timing group
proc wakeup::table {timing name where} {
    set found [liberty_read::children $timing $name]
    if {[llength $found] != 1} {
        error "$where has [llength $found] $name tables"
    }
    return [liberty_read::table [lindex $found 0] "$name of $where"]
}

# Read the enable arcs of a cell from its Liberty group
#
# Each arc is a dict: pin, edge (the input's), output (the direction it drives), when,
# delay and slew tables. Library units are ns and pF.
proc wakeup::enable_arcs {group cell} {
    set output [cvg_cell $cell output]
    set pins [liberty_read::children $group pin $output]
    if {[llength $pins] != 1} {
        error "$cell has [llength $pins] pins $output in the Liberty"
    }
    set attributes [lindex $pins 0 2]
    if {![dict exists $attributes capacitance]} {
        error "$output of $cell has no capacitance"
    }
    set capacitance [liberty_number [dict get $attributes capacitance] "capacitance of $output"]

    set arcs {}
    foreach timing [liberty_read::children [lindex $pins 0] timing] {
        set attributes [lindex $timing 2]
        if {![dict exists $attributes timing_type]
                || [dict get $attributes timing_type] ne "three_state_enable"} {
            continue
        }
        foreach key {related_pin timing_sense when} {
            if {![dict exists $attributes $key]} {
                error "an enable arc of $cell has no $key"
            }
        }
        set pin [dict get $attributes related_pin]
        set where "the enable arc of $cell from $pin"
        set sense [dict get $attributes timing_sense]
        if {$sense ni {positive_unate negative_unate}} {
            error "$where is $sense"
        }
        set directions {}
        foreach direction {rise fall} {
            if {[llength [liberty_read::children $timing cell_$direction]] > 0} {
                lappend directions $direction
            }
        }
        if {[llength $directions] != 1} {
            error "$where has [llength $directions] delay tables, expected 1"
        }
        set direction [lindex $directions 0]
        lappend arcs [dict create pin $pin edge [expr {$sense eq "positive_unate" ? "rise" : "fall"}] \
            output $direction when [dict get $attributes when] \
            delay [table $timing cell_$direction $where] \
            slew [table $timing ${direction}_transition $where]]
    }
    if {[llength $arcs] == 0} {
        error "$cell has no enable arc in the Liberty"
    }
    return [list $capacitance $arcs]
}

# Side states of an arc: every state of the other pins that its when allows
#
# Each must leave the output floating before the edge and drive it the arc's way after.
proc wakeup::sides {cell arc} {
    set pin [dict get $arc pin]
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    if {$pin ni $pins} {
        error "$cell has no input $pin"
    }
    set before [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
    set driven [expr {[dict get $arc output] eq "rise" ? 1 : 0}]
    set result {}
    foreach side [arcs::states [lsearch -all -inline -exact -not $pins $pin]] {
        if {![arcs::evaluate [dict get $arc when] $side]} {
            continue
        }
        set from [arcs::output_level $cell [dict replace $side $pin $before]]
        set to [arcs::output_level $cell [dict replace $side $pin [expr {!$before}]]]
        if {$from ne "Z" || $to ne $driven} {
            error "$cell from $pin in [state_text $side]: the output goes from $from to $to,\
                not from Z to $driven"
        }
        lappend result $side
    }
    if {[llength $result] == 0} {
        error "no state of the other pins of $cell meets \"[dict get $arc when]\""
    }
    return $result
}

proc wakeup::state_text {state} {
    set words {}
    dict for {pin value} $state {
        lappend words $pin=$value
    }
    return [join $words " "]
}

# Starts of one arc in one group, each {side history toggled ramp}
#
# The tables' group takes the settled start in every side state and, on the sleep pin,
# the toggled start to each driven state; the activity group takes the sleep pin's
# starts after activity to each nearest driven state with both data ramps; the together
# group takes the sleep pin's toggled start and start after activity with 50 ps ramps,
# to each driven state. A toggled start's data ramps at the table's first slew.
proc wakeup::starts {cell arc group} {
    variable activity_ramp
    set sleep [expr {[dict get $arc pin] eq [cvg_cell $cell sleep]}]
    if {$group ni {table activity together}} {
        error "no group $group"
    }
    if {$group ne "table" && !$sleep} {
        error "$cell from [dict get $arc pin]: only the sleep pin's arcs start after activity"
    }
    set fastest [expr {[lindex [dict get $arc delay slews] 0] * 1e-9 / 0.6}]
    set result {}
    foreach side [sides $cell $arc] {
        if {$group eq "table"} {
            lappend result [list $side settled {} 0]
            if {$sleep} {
                foreach pins [arcs::driven $cell $side] {
                    lappend result [list $side toggled $pins $fastest]
                }
            }
        } elseif {$group eq "activity"} {
            foreach pins [arcs::nearest_driven $cell $side] {
                lappend result [list $side activity $pins $activity_ramp] \
                    [list $side activity $pins $fastest]
            }
        } else {
            foreach pins [arcs::driven $cell $side] {
                lappend result [list $side toggled $pins $fastest] \
                    [list $side activity $pins $activity_ramp]
            }
        }
    }
    return $result
}

# Plan every run: each arc's grid points and side states from the settled start and,
# where the sleep pin wakes the cell, from each toggled start; then the sleep pin's
# starts after activity, and its starts with the inputs together
#
# points maps an arc's place in arcs to its grid points, each {slew load} by index, and
# activity and together map a sleep pin's arc to the grid points of the starts of
# those groups. A run's groups are "table" for the first, "activity" for the second
# and "together" for the third; a run that two groups share is planned once, with both.
proc wakeup::plan {cell arcs capacitance vdd points {activity {}} {together {}}} {
    set runs {}
    set planned [dict create]
    foreach {group grid_points} [list table $points activity $activity together $together] {
        dict for {number grid} $grid_points {
            set arc [lindex $arcs $number]
            set slews [dict get $arc delay slews]
            set loads [dict get $arc delay loads]
            set starts [starts $cell $arc $group]
            foreach point $grid {
                lassign $point index column
                if {$index >= [llength $slews] || $column >= [llength $loads]} {
                    error "$cell from [dict get $arc pin] has no grid point $index, $column"
                }
                set external [expr {[lindex $loads $column] - $capacitance}]
                if {$external <= 0} {
                    error "$cell from [dict get $arc pin]: the load index [lindex $loads $column] pF\
                        is no larger than the output's own [format %.6g $capacitance] pF"
                }
                foreach start $starts {
                    lassign $start side history toggled ramp
                    set key [list $number $index $column {*}$start]
                    if {[dict exists $planned $key]} {
                        set place [dict get $planned $key]
                        set run [lindex $runs $place]
                        dict lappend run groups $group
                        lset runs $place $run
                        continue
                    }
                    dict set planned $key [llength $runs]
                    lappend runs [dict replace [run $cell $arc $number $side $history $toggled \
                        $index $column [expr {[lindex $slews $index] * 1e-9}] \
                        [expr {$external * 1e-12}] $vdd $ramp] groups [list $group]]
                }
            }
        }
    }
    return $runs
}

# Control of the switch that holds the output from the operating point and lets go
# just before an edge
proc wakeup::hold_until {edge} {
    variable release_lead
    variable release_ramp
    set off [expr {$edge - $release_lead}]
    return [list 0 1 $off 1 [expr {$off + $release_ramp}] 0]
}

# Sources, hold and timing of one run
#
# history is settled, toggled or activity, and ramp the data pins' ramp in seconds.
proc wakeup::run {cell arc number side history toggled index column slew external vdd ramp} {
    variable settled_edge
    variable toggle_first
    variable toggle_driven
    variable toggle_driven_per_farad
    variable activity_returns
    variable activity_floating
    variable activity_wait
    variable settle
    variable settle_per_farad

    set pin [dict get $arc pin]
    set input_ramp [expr {$slew / 0.6}]
    set sources [dict create]
    dict for {name level} $side {
        dict set sources $name [list 0 [expr {$level * $vdd}]]
    }
    set hold {0 0}
    if {$history eq "settled"} {
        set begin $settled_edge
        set hold [hold_until $begin]
        set start settled
    } elseif {$history in {toggled activity}} {
        # Step the data pins to the driven state and back: once from the settled state
        # for the toggled start, and from the operating point as many times as the start
        # after activity returns
        set driven [expr {$toggle_driven + $toggle_driven_per_farad * $external}]
        if {$history eq "toggled"} {
            set spans [list $driven $ramp]
            set hold [hold_until $toggle_first]
            set start "after [arcs::pins_text $toggled] toggled"
        } else {
            set spans {}
            for {set count 1} {$count <= $activity_returns} {incr count} {
                lappend spans $driven [expr {$count < $activity_returns ? $activity_floating : $activity_wait}]
            }
            set start [format "after %d returns of %s, %.3g ps ramps" $activity_returns [arcs::pins_text $toggled] \
                [expr {$ramp * 1e12}]]
        }
        set time $toggle_first
        set edges {}
        foreach span $spans {
            lappend edges $time
            set time [expr {$time + $span}]
        }
        set begin $time
        foreach name $toggled {
            set level [expr {[dict get $side $name] * $vdd}]
            set points [list 0 $level]
            foreach edge $edges {
                lappend points $edge $level
                set level [expr {$vdd - $level}]
                lappend points [expr {$edge + $ramp}] $level
            }
            dict set sources $name $points
        }
    } else {
        error "no start $history"
    }
    set from [expr {[dict get $arc edge] eq "rise" ? 0 : $vdd}]
    dict set sources $pin [list 0 $from $begin $from [expr {$begin + $input_ramp}] [expr {$vdd - $from}]]
    set rail [expr {[dict get $arc output] eq "rise" ? 0 : $vdd}]

    return [dict create arc $number index $index column $column side $side history $history \
        start $start label "[state_text $side], $start" sources $sources hold $hold rail $rail \
        load $external begin $begin \
        stop [expr {$begin + $input_ramp + $settle + $settle_per_farad * $external}] step 2e-12]
}

# Write the session: the cell, a switch that holds its output, and every run
proc wakeup::deck {cell header netlist ports runs vdd arcs} {
    set output [string tolower [cvg_cell $cell output]]
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    set lines [list "* $cell wake-up from the settled and toggled starts and after activity"]
    lappend lines ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" ""
    lappend lines "xdut [string tolower $ports] $cell"
    lappend lines "vvgnd vgnd 0 0" "vvnb vnb 0 0" "vvpb vpb 0 $vdd" "vvpwr vpwr 0 $vdd"
    foreach pin $pins {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    lappend lines "cload $output 0 1f"
    lappend lines "" "* The switch holds the output at the rail node while its control is high"
    lappend lines "shold $output rail control 0 hold"
    lappend lines ".model hold sw vt=0.5 vh=0.25 ron=10 roff=1e18"
    lappend lines "vrail rail 0 0" "vcontrol control 0 pwl(0 0 1 0)" ""

    lappend lines ".control" "set num_threads=1"
    lappend lines "save [join [lmap pin [concat $pins [cvg_cell $cell output]] {string cat v( [string tolower $pin] )}]]"
    set half [expr {0.5 * $vdd}]
    set number 0
    foreach run $runs {
        set arc [lindex $arcs [dict get $run arc]]
        set pin [string tolower [dict get $arc pin]]
        set begin [format %.6g [dict get $run begin]]
        lappend lines "" "* run $number: [dict get $arc pin] [dict get $arc edge], [dict get $run label]"
        dict for {name points} [dict get $run sources] {
            lappend lines "alter @v[string tolower $name]\[pwl\] = \[ [lmap value $points {format %.6g $value}] 1 [format %.6g [lindex $points end]] \]"
        }
        lappend lines "alter @vcontrol\[pwl\] = \[ [lmap value [dict get $run hold] {format %.6g $value}] 1 [lindex [dict get $run hold] end] \]"
        lappend lines "alter vrail = [dict get $run rail]"
        lappend lines "alter cload = [format %.6g [dict get $run load]]"
        lappend lines "tran [format %.6g [dict get $run step]] [format %.6g [dict get $run stop]]\
            0 [format %.6g [dict get $run step]]"
        set direction [dict get $arc output]
        set first [expr {$direction eq "rise" ? 0.2 : 0.8}]
        set second [expr {$direction eq "rise" ? 0.8 : 0.2}]
        lappend lines "meas tran t_in when v($pin)=$half [dict get $arc edge]=1 td=$begin"
        lappend lines "meas tran t_out when v($output)=$half $direction=1 td=$begin"
        lappend lines "meas tran t_first when v($output)=[expr {$first * $vdd}] $direction=1 td=$begin"
        lappend lines "meas tran t_second when v($output)=[expr {$second * $vdd}] $direction=1 td=$begin"
        lappend lines "meas tran v_begin find v($output) at=$begin"
        lappend lines "meas tran v_end find v($output) at=[format %.6g [expr {[dict get $run stop] - [dict get $run step]}]]"
        # Measure times from the edge's start, so that a long start keeps their digits
        foreach name {in out first second} {
            lappend lines "let r_$name = t_$name - $begin"
        }
        lappend lines "echo \"run $number \$&r_in \$&r_out \$&r_first \$&r_second \$&v_begin \$&v_end\"\
            >> wakeup_raw.txt"
        lappend lines "destroy all"
        incr number
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the measured times and levels of every run
proc wakeup::measurements {path count} {
    set result {}
    set numbers [dict create]
    foreach {line text} [figures::lines $path] {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 8 || [lindex $words 0] ne "run"} {
            error "[file tail $path] line $line is not a run's measurement: \"$text\""
        }
        set number [lindex $words 1]
        if {![string is integer -strict $number] || $number != [dict size $numbers]} {
            error "[file tail $path] line $line is run $number, expected run [dict size $numbers]"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            lappend values [figures::number $word "[file tail $path] line $line"]
        }
        dict set numbers $number $values
    }
    if {[dict size $numbers] != $count} {
        error "[file tail $path] holds [dict size $numbers] runs, expected $count"
    }
    return [dict values $numbers]
}

# Delay and slew of one run, checking that the output ends at its driven rail
proc wakeup::measure {run values vdd} {
    variable settled_share
    lassign $values input middle first second begin end
    set target [expr {$vdd - [dict get $run rail]}]
    if {abs($end - $target) > $settled_share * $vdd} {
        error "run [dict get $run label] ends at [format %.4g $end] V, not at its rail"
    }
    return [dict create delay [expr {$middle - $input}] slew [expr {$second - $first}] begin $begin]
}

# Share of its allowance by which a table entry is faster than ngspice
proc wakeup::lateness {table ngspice} {
    variable share
    variable least
    set allowed [expr {max($share * abs($ngspice), $least)}]
    return [expr {($ngspice - $table) / $allowed}]
}

# Compare the slowest run of each group, arc, figure and grid point with its table entry
#
# Returns the items, each a dict of group, arc, figure, index, column, table, ngspice,
# the slowest run's side, history, start and label, the output's level at its edge, and
# lateness, in the order of the runs that first meet each group, arc, figure and point.
proc wakeup::compare {arcs runs figures} {
    set slowest [dict create]
    foreach run $runs measured $figures {
        foreach group [dict get $run groups] {
            foreach figure {delay slew} {
                set key [list $group [dict get $run arc] $figure [dict get $run index] \
                    [dict get $run column]]
                set value [dict get $measured $figure]
                if {![dict exists $slowest $key] || $value > [lindex [dict get $slowest $key] 0]} {
                    dict set slowest $key [list $value $run [dict get $measured begin]]
                }
            }
        }
    }
    set items {}
    dict for {key entry} $slowest {
        lassign $key group arc figure index column
        lassign $entry ngspice run begin
        set table [expr {[lindex [dict get [lindex $arcs $arc] $figure rows] $index $column] * 1e-9}]
        lappend items [dict create group $group arc $arc figure $figure index $index column $column \
            table $table ngspice $ngspice side [dict get $run side] history [dict get $run history] \
            start [dict get $run start] label [dict get $run label] begin $begin \
            lateness [lateness $table $ngspice]]
    }
    return $items
}

# Simulate a cell's enable arcs at some grid points in one ngspice session
#
# group is the cell's Liberty group, and points maps an arc's place in the Liberty's
# enable arcs to its grid points, or is "all" for the bench's own points on every arc
# and the starts after activity and with the inputs together on the sleep pin's arcs.
# Returns the arcs and the compared items.
proc wakeup::session {cell group header netlist vdd folder points} {
    lassign [enable_arcs $group $cell] capacitance arcs
    set activity [dict create]
    set together [dict create]
    if {$points eq "all"} {
        variable bench_points
        variable activity_points
        variable together_points
        set points [dict create]
        for {set number 0} {$number < [llength $arcs]} {incr number} {
            dict set points $number $bench_points
            if {[dict get [lindex $arcs $number] pin] eq [cvg_cell $cell sleep]} {
                dict set activity $number $activity_points
                dict set together $number $together_points
            }
        }
        if {[dict size $activity] == 0} {
            error "$cell has no enable arc from its sleep pin [cvg_cell $cell sleep]"
        }
    }

    # Place the cell with the netlist's port order
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set lines [figures::subcircuit [regsub -all {\n\+} [figures::text $netlist] " "] $cell $netlist]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    if {[lsort [string tolower $ports]] ne [lsort [string tolower [cvg_ports $cell]]]} {
        error "$cell in $netlist has ports $ports, not [cvg_ports $cell]"
    }

    set runs [plan $cell $arcs $capacitance $vdd $points $activity $together]
    puts "wakeup: $cell, [llength [lsort -unique [concat [dict keys $points] [dict keys $activity]]]] enable arcs,\
        [llength $runs] runs in one session"
    flush stdout
    set channel [open [file join $folder wakeup.sp] w]
    puts -nonewline $channel [deck $cell $header $netlist $ports $runs $vdd $arcs]
    close $channel
    file delete [file join $folder wakeup_raw.txt]
    figures::ngspice $folder wakeup.sp wakeup.log

    set figures {}
    foreach run $runs values [measurements [file join $folder wakeup_raw.txt] [llength $runs]] {
        lappend figures [measure $run $values $vdd]
    }
    return [list $arcs [compare $arcs $runs $figures]]
}

# Print the figures of one bench run
proc wakeup::main {cell {liberty ""}} {
    global env root
    set folder [figures::folder]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set vdd [figures::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    if {$liberty eq ""} {
        set liberty [file join $root lib cvg_$env(SIGNOFF_CORNER).lib]
    }
    set groups [liberty_read::read_cells $liberty [list $cell]]
    if {[llength $groups] != 1} {
        error "$liberty has no cell $cell"
    }
    puts "wakeup: $cell at $env(SIGNOFF_CORNER) against $liberty"
    lassign [session $cell [lindex $groups 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
        $folder all] arcs items

    # Print each item, the latest and the earliest of the tables' starts, and the latest
    # after activity and with the inputs together
    set extremes [dict create]
    foreach item $items {
        set arc [lindex $arcs [dict get $item arc]]
        set slew [lindex [dict get $arc delay slews] [dict get $item index]]
        set load [lindex [dict get $arc delay loads] [dict get $item column]]
        puts [format "wakeup: %s, %s to %s %s %s at slew %s ns, load index %s pF: ngspice %.4g ps (%s, %s from %.3f V), table %.4g ps, %.2f of the allowance late" \
            [dict get $item group] [dict get $arc pin] [cvg_cell $cell output] [dict get $arc output] [dict get $item figure] \
            $slew $load [expr {[dict get $item ngspice] * 1e12}] [dict get $item label] \
            [cvg_cell $cell output] [dict get $item begin] \
            [expr {[dict get $item table] * 1e12}] [dict get $item lateness]]
        set lateness [dict get $item lateness]
        set group [dict get $item group]
        if {![dict exists $extremes $group]} {
            dict set extremes $group [list $lateness $lateness]
        }
        lassign [dict get $extremes $group] latest earliest
        dict set extremes $group [list [expr {max($latest, $lateness)}] [expr {min($earliest, $lateness)}]]
    }
    figures::print late_ratio [lindex [dict get $extremes table] 0]
    figures::print early_ratio [lindex [dict get $extremes table] 1]
    figures::print activity_ratio [lindex [dict get $extremes activity] 0]
    figures::print together_ratio [lindex [dict get $extremes together] 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh benches/wakeup.tcl CELL ?LIBERTY?"
        exit 2
    }
    if {[catch {wakeup::main {*}$argv} message]} {
        puts stderr "wakeup: $message"
        exit 1
    }
}
