# Cell characteriser

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kit slew index in ns; loads in pF for drive 1, scaled by the drive
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads {0.0005 0.00116575 0.00271794 0.00633687 0.0147743 0.0344461 0.08}

    # Stimulus timing in seconds
    variable edge_start 0.1e-9
    variable settle 1.0e-9
    variable settle_per_farad 1.0e5

    # A combinational arc is also timed after an edge the other way on the same pin,
    # 2.4 ns plus the load's settling time before the timed edge. A stack node that
    # only a pfet discharges is still near the pfet's threshold then, and from there
    # the output edge can be slower than from DC (6.4% in slew for cvg_a21oi_f_1's A2
    # falling at ss_100C_1v60).
    variable recent_ramp 0.0885548e-9
    variable recent_gap 2.4e-9

    # An enable arc starts asleep with its output at the other rail, and each entry
    # takes the slowest of its starts. Settled: a pull holds the output at that rail
    # through the operating point and lets go just before the edge, so the stack and
    # virtual-rail nodes behind it stand where a long sleep leaves them. A pull that
    # starts inside the transient leaves them short of that level and the wake-up
    # too fast. Toggled, on the sleep pin's arcs, one start for each driven state of the
    # sleeping cell: from the settled state, every data pin that differs from that
    # driven state steps to it and back once, all on the same edges, with ramps at the
    # index's first slew, and the sleep pin's edge starts as the return's ramp ends.
    # The return couples the output past its rail through every input that moves and
    # shares its charge with the nodes behind it, and from there the wake-up is slower
    # still: two or three inputs on one edge push the output further than one. Each
    # return from the floating state's operating point lifts those nodes a little,
    # toward the level at which the settled start holds them. One return from the
    # settled state was found enough by stepping the count in ngspice runs of the wakeup
    # bench's deck. On the cells of commit 9cb4b50, 8 and 16 returns 2 ns apart to each
    # nearest driven state moved no sleep-pin delay of the five cells, at the bench's
    # four grid points after activity and at either corner, by more than 0.4% or 0.7 ps.
    # On the same cells in commit 2830b98, with the inputs together from every driven
    # state, at the first, fifth and last slews at the lightest load, the third slew at
    # the third and fifth loads and the last slew at the third load, at either corner,
    # 8 and 16 returns from the settled state with ramps at the first slew moved no
    # delay of the four cells of two or three inputs by more than +0.03 ps, and 8 and 16
    # from the operating point woke them no later than one return from the settled state
    # to within 0.04 ps. The driven state lasts long enough for the load to reach its
    # rail.
    variable release_start 0.05e-9
    variable release_ramp 0.03e-9
    variable toggle_first 0.3e-9
    variable toggle_driven 0.5e-9

    # Hold conductance of an enable arc, and the pull of a disable arc
    variable precharge_siemens 1e-3
    variable disable_pull_amperes 5e-6

    # Slew and load of the capacitance runs
    variable capacitance_slew 0.0531329
    variable capacitance_load 0.0005
}

source [file join $characterise::root char corners.tcl]
source [file join $characterise::root char waveform.tcl]
source [file join $characterise::root char arcs.tcl]

# Load the cell table
proc characterise::load_cells {} {
    variable root
    uplevel #0 [list source [file join $root cells cells.tcl]]
}

# Corner settings, failing on an unknown corner
proc characterise::corner {name} {
    if {[catch {corners::get $name} settings]} {
        error "characterise.tcl: $settings"
    }
    return $settings
}

# Load index of a cell in pF
proc characterise::load_index {cell} {
    variable loads
    set drive [cvg_cell $cell drive]
    set result {}
    foreach load $loads {
        lappend result [expr {$load * $drive}]
    }
    return $result
}

# Port order of the extracted subcircuit
proc characterise::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "characterise.tcl: $cell has no extracted netlist $netlist (run signoff extract)"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "characterise.tcl: $netlist has no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Piecewise-linear source text: a level, then edges
#
# Each edge is {start level ramp}: the source ramps from its level to level, starting
# at start and lasting ramp seconds.
proc characterise::pwl {initial edges} {
    set points [list 0 $initial]
    set level $initial
    foreach edge $edges {
        lassign $edge start target ramp
        lappend points [format %.6g $start] $level \
            [format %.6g [expr {$start + $ramp}]] $target
        set level $target
    }
    lappend points 1 $level
    return $points
}

# Plan every run of a cell at a corner
#
# A run is a dict: kind, label, sources (name to pwl points), load, stop, step, the
# time from which its waveform is kept, and what its measurement needs.
proc characterise::plan {cell corner} {
    variable slews
    variable edge_start
    variable settle
    variable capacitance_slew
    variable capacitance_load

    set vdd [dict get [characterise::corner $corner] voltage]
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    set loads [load_index $cell]
    set runs {}

    # Timing arcs over the grid
    set arc_number 0
    foreach arc [arcs::find $cell] {
        incr arc_number
        set type [dict get $arc type]
        set pin [dict get $arc pin]
        foreach transition [dict get $arc transitions] {
            lassign $transition edge output sides
            set side_number 0
            foreach side $sides {
                incr side_number
                set slew_index -1
                foreach slew $slews {
                    incr slew_index
                    set load_list $loads
                    if {$type eq "three_state_disable"} {
                        set load_list [lrange $loads 0 0]
                    }
                    set load_index -1
                    foreach load $load_list {
                        incr load_index
                        foreach start [starts $cell $type $pin $side] {
                            lassign $start history toggled
                            lappend runs [arc_run $cell $vdd [dict create arc $arc_number \
                                type $type pin $pin edge $edge output $output side $side \
                                side_number $side_number history $history toggled $toggled \
                                slew $slew slew_index $slew_index load $load \
                                load_index $load_index]]
                        }
                    }
                }
            }
        }
    }

    # Input capacitance in every state of the other pins
    set ramp [expr {$capacitance_slew * 1e-9 / 0.6}]
    foreach pin $pins {
        set others [lsearch -all -inline -exact -not $pins $pin]
        foreach side [arcs::states $others] {
            foreach edge {rise fall} {
                set sources [held $side $vdd]
                set from [expr {$edge eq "rise" ? 0 : $vdd}]
                set to [expr {$edge eq "rise" ? $vdd : 0}]
                dict set sources $pin [pwl $from [list [list $edge_start $to $ramp]]]
                lappend runs [idle_run kind capacitance pin $pin edge $edge \
                    label "capacitance $pin $edge, [minterm_text $side]" sources $sources \
                    load [expr {$capacitance_load * 1e-12}] start $edge_start \
                    ramp $ramp stop [expr {$edge_start + $ramp + $settle}] \
                    step [expr {$ramp / 25.0}]]
            }
        }
    }

    # Output capacitance with the driver off, forced over the swing both ways
    set sources [held [cvg_cell $cell float_state] $vdd]
    set force_start 0.5e-9
    set force [pwl 0 [list [list $force_start $vdd $ramp] \
        [list [expr {$force_start + $ramp + $settle}] 0 $ramp]]]
    lappend runs [idle_run kind output_capacitance pin [cvg_cell $cell output] \
        label "output capacitance, [minterm_text [cvg_cell $cell float_state]]" \
        sources $sources force_conductance [pwl 0 [list [list 0.05e-9 1e-2 0.03e-9]]] force $force \
        load 0 start $force_start ramp $ramp \
        stop [expr {$force_start + 2 * ($ramp + $settle)}] step [expr {$ramp / 25.0}]]

    # Leakage in every input state, from the first point of a short run
    foreach state [arcs::states $pins] {
        lappend runs [idle_run kind leakage state $state \
            label "leakage, [minterm_text $state]" sources [held $state $vdd] \
            load 0 start 0 ramp 0 stop 2e-12 step 1e-12]
    }
    return $runs
}

# Plan one timing run of an arc at one grid point, side state and history
proc characterise::arc_run {cell vdd point} {
    variable edge_start
    variable settle
    variable settle_per_farad
    variable precharge_siemens
    variable disable_pull_amperes
    variable recent_ramp
    variable recent_gap
    variable release_start
    variable release_ramp
    variable toggle_first
    variable toggle_driven
    variable slews
    dict with point {}

    # Stretch the ramp so that its 20% to 80% time is the slew
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set start $edge_start
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set sources [held $side $vdd]
    set after ""
    set save_from 0
    if {$history eq "toggled"} {
        # From the settled state, step the data pins to the driven state and back once,
        # and wake the cell as the return ends
        set driven [expr {$toggle_driven + $settle_per_farad * $load * 1e-12}]
        set data_ramp [expr {[lindex $slews 0] * 1e-9 / 0.6}]
        set times [list $toggle_first [expr {$toggle_first + $driven}]]
        foreach data $toggled {
            set level [expr {[dict get $side $data] * $vdd}]
            set other [expr {$vdd - $level}]
            set edges {}
            foreach time $times {
                lappend edges [list $time $other $data_ramp]
                lassign [list $other $level] level other
            }
            dict set sources $data [pwl [expr {[dict get $side $data] * $vdd}] $edges]
        }
        set start [expr {[lindex $times end] + $data_ramp}]
        dict set sources $pin [pwl $from [list [list $start $to $ramp]]]
        set save_from [expr {$start - $edge_start}]
        set after ", after [arcs::pins_text $toggled] toggled while asleep"
    } elseif {$history eq "recent"} {
        # Step the pin the other way first, then time the edge; keep only the
        # waveform from just before the timed edge, as nothing before it is measured
        set edges [list [list $start $from $recent_ramp]]
        set start [expr {$start + $recent_ramp + $recent_gap + $settle_per_farad * $load * 1e-12}]
        lappend edges [list $start $to $ramp]
        dict set sources $pin [pwl $to $edges]
        set save_from [expr {$start - $edge_start}]
        set after ", after an edge the other way"
    } else {
        dict set sources $pin [pwl $from [list [list $start $to $ramp]]]
    }

    set pull0 [pwl 0 {}]
    set pull1 [pwl 0 {}]
    set current [pwl 0 {}]
    if {$type eq "three_state_enable" && $history in {settled toggled}} {
        # Hold the floating output at the other rail from the operating point on
        set precharge [pwl $precharge_siemens [list [list $release_start 0 $release_ramp]]]
        if {$output eq "rise"} {
            set pull0 $precharge
        } else {
            set pull1 $precharge
        }
    }
    if {$type eq "three_state_disable"} {
        # Pull the output toward the rail it is leaving for
        set amperes [expr {$disable_pull_amperes * [cvg_cell $cell drive]}]
        set current [pwl [expr {$output eq "rise" ? -$amperes : $amperes}] {}]
    }

    set stop [expr {$start + $ramp + $settle + $settle_per_farad * $load * 1e-12}]
    if {$type eq "three_state_disable"} {
        set stop [expr {$start + $ramp + 5e-9}]
    }
    set step [expr {max(min($ramp / 50.0, 4e-12), 0.001 * ($stop - $start))}]
    return [idle_run kind $type arc $arc pin $pin edge $edge output $output \
        side $side_number history $history slew_index $slew_index load_index $load_index \
        label "$type $pin $edge, [minterm_text $side], slew $slew ns, load [format %.6g $load] pF$after" \
        sources $sources pull0 $pull0 pull1 $pull1 current $current \
        load [expr {$load * 1e-12}] start $start ramp $ramp stop $stop step $step \
        save_from $save_from]
}

# Starts that an arc is timed from in one side state, each {history toggled}
#
# toggled lists the data pins that a toggled start steps together, one start for each
# driven state.
proc characterise::starts {cell type pin side} {
    set result [list {settled {}}]
    if {$type eq "combinational"} {
        lappend result {recent {}}
    } elseif {$type eq "three_state_enable" && $pin eq [cvg_cell $cell sleep]} {
        foreach pins [arcs::driven $cell $side] {
            lappend result [list toggled $pins]
        }
    }
    return $result
}

# Steady sources of some pins at their logic levels
proc characterise::held {state vdd} {
    set sources [dict create]
    dict for {pin level} $state {
        dict set sources $pin [pwl [expr {$level * $vdd}] {}]
    }
    return $sources
}

# A run with its pulls, disable current and output force switched off
proc characterise::idle_run {args} {
    set off [pwl 0 {}]
    return [dict merge [dict create pull0 $off pull1 $off current $off \
        force_conductance $off force $off save_from 0] [dict create {*}$args]]
}

proc characterise::minterm_text {state} {
    set words {}
    dict for {pin value} $state {
        lappend words $pin=$value
    }
    return [join $words " "]
}

# Vectors that every run saves, in wrdata order
proc characterise::saved {cell} {
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    set output [string tolower [cvg_cell $cell output]]
    set vectors {}
    foreach pin $pins {
        lappend vectors "v([string tolower $pin])"
    }
    lappend vectors "v($output)"
    foreach pin $pins {
        lappend vectors "i(v[string tolower $pin])"
    }
    foreach supply {vpwr vpb vgnd vnb} {
        lappend vectors "i(v$supply)"
    }
    lappend vectors "i(vmeter)"
    return $vectors
}

# Write the session's deck: the cell, its sources, and one run after another
proc characterise::deck {cell corner netlist runs folder} {
    set settings [characterise::corner $corner]
    set vdd [dict get $settings voltage]
    set output [string tolower [cvg_cell $cell output]]
    set pins [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]

    set lines [list "* $cell characterisation at $corner"]
    characterise::corner $corner
    if {[catch {corners::model_lines $corner} models]} {
        error "characterise.tcl: $models"
    }
    lappend lines {*}$models
    lappend lines ".option seed=1 gmin=1e-15"
    lappend lines ".temp [dict get $settings temperature]"
    lappend lines ".include \"[file normalize $netlist]\""

    # Place the cell with its ports in the extracted order
    set nodes {}
    foreach port [subckt_ports $netlist $cell] {
        lappend nodes [string tolower $port]
    }
    lappend lines "xdut $nodes $cell"
    foreach supply {vgnd vnb} {
        lappend lines "v$supply $supply 0 0"
    }
    foreach supply {vpb vpwr} {
        lappend lines "v$supply $supply 0 $vdd"
    }
    foreach pin $pins {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 pwl(0 0 1 0)"
    }

    # Load, precharge pulls, disable pull and the output force
    lappend lines "cload $output 0 1f"
    lappend lines "vpull0 pull0 0 pwl(0 0 1 0)"
    lappend lines "vpull1 pull1 0 pwl(0 0 1 0)"
    lappend lines "bpull $output 0 i=v(pull0)*v($output)+v(pull1)*(v($output)-$vdd)"
    lappend lines "vcurrent current 0 pwl(0 0 1 0)"
    lappend lines "bcurrent $output 0 i=v(current)"
    lappend lines "vforce force 0 pwl(0 0 1 0)"
    lappend lines "vgforce gforce 0 pwl(0 0 1 0)"
    lappend lines "bforce $output meter i=v(gforce)*(v($output)-v(force))"
    lappend lines "vmeter meter 0 0"
    lappend lines ".option noinit klu method=gear"

    # Step every run inside one session
    set saved [saved $cell]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "save [join $saved]"
    set number 0
    foreach run $runs {
        dict for {pin points} [dict get $run sources] {
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ $points \]"
        }
        foreach {source key} {vpull0 pull0 vpull1 pull1 vcurrent current vforce force
                vgforce force_conductance} {
            lappend lines "alter @$source\[pwl\] = \[ [dict get $run $key] \]"
        }
        set load [dict get $run load]
        lappend lines "alter cload = [format %.6g [expr {$load > 0 ? $load : 1e-18}]]"
        set step [format %.6g [dict get $run step]]
        lappend lines "tran $step [format %.6g [dict get $run stop]]\
            [format %.6g [dict get $run save_from]] $step"
        lappend lines "wrdata [file join $folder run$number.txt] [join $saved]"
        lappend lines "destroy all"
        incr number
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Run one ngspice session
proc characterise::session {deck_path log_path} {
    set ::env(OMP_NUM_THREADS) 1
    if {[auto_execok ngspice] eq ""} {
        error "characterise.tcl: ngspice is not on PATH"
    }
    # Run inside the run folder, where ngspice leaves its own side files
    set here [pwd]
    cd [file dirname $deck_path]
    set failed [catch {exec ngspice -b [file tail $deck_path] >$log_path 2>@1} message]
    cd $here
    if {$failed} {
        error "characterise.tcl: ngspice failed on $deck_path (see $log_path): $message"
    }
    set channel [open $log_path r]
    set log [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M[^\n]*} {(?i)timestep too small[^\n]*} {(?i)singular matrix[^\n]*}} {
        if {[regexp $pattern $log found]} {
            error "characterise.tcl: ngspice reported \"$found\" in $log_path"
        }
    }
}

# Measure one run from its waveform
#
# Returns a dict of figures; every missing crossing or unreadable file is an error
# that names the run.
proc characterise::measure {cell corner run path} {
    variable settle
    set vdd [dict get [characterise::corner $corner] voltage]
    set data [waveform::read $path [saved $cell]]
    set times [dict get $data time]
    set output [string tolower [cvg_cell $cell output]]
    set out [dict get $data v($output)]
    set kind [dict get $run kind]
    set start [dict get $run start]
    set ramp [dict get $run ramp]

    # Supply power, counting VPWR and VPB at vdd
    set power {}
    foreach vpwr [dict get $data i(vvpwr)] vpb [dict get $data i(vvpb)] {
        lappend power [expr {-$vdd * ($vpwr + $vpb)}]
    }

    switch -- $kind {
        leakage {
            set total [lindex $power 0]
            foreach pin [dict keys [dict get $run sources]] {
                set name [string tolower $pin]
                set level [lindex [dict get $data v($name)] 0]
                set total [expr {$total - $level * [lindex [dict get $data i(v$name)] 0]}]
            }
            return [dict create leakage_w $total]
        }
        capacitance {
            set pin [string tolower [dict get $run pin]]
            set charge [waveform::integral $times [dict get $data i(v$pin)] \
                $start [lindex $times end]]
            return [dict create capacitance_f [expr {abs($charge) / $vdd}]]
        }
        output_capacitance {
            set meter [dict get $data i(vmeter)]
            set middle [expr {$start + $ramp + $settle}]
            set rise [waveform::integral $times $meter $start $middle]
            set fall [waveform::integral $times $meter $middle [lindex $times end]]
            return [dict create rise_f [expr {abs($rise) / $vdd}] \
                fall_f [expr {abs($fall) / $vdd}]]
        }
    }

    set pin [string tolower [dict get $run pin]]
    set edge [dict get $run edge]
    set direction [dict get $run output]
    set input_middle [waveform::crossing $times [dict get $data v($pin)] \
        [expr {0.5 * $vdd}] $edge $start]

    if {$kind eq "three_state_disable"} {
        # Delay to a tenth of the swing away from the driven level, under the pull
        set level [waveform::value_at $times $out $start]
        set sign [expr {$direction eq "rise" ? 1 : -1}]
        set moved [waveform::crossing $times $out [expr {$level + $sign * 0.1 * $vdd}] \
            $direction $start]
        set low [waveform::crossing $times $out [expr {0.2 * $vdd}] $direction $start]
        set high [waveform::crossing $times $out [expr {0.8 * $vdd}] $direction $start]
        return [dict create delay_s [expr {$moved - $input_middle}] \
            slew_s [expr {abs($high - $low)}]]
    }

    set middle [waveform::crossing $times $out [expr {0.5 * $vdd}] $direction $start]
    set low [waveform::crossing $times $out [expr {0.2 * $vdd}] $direction $start]
    set high [waveform::crossing $times $out [expr {0.8 * $vdd}] $direction $start]
    set stop [lindex $times end]
    if {abs([lindex $out end] - ($direction eq "rise" ? $vdd : 0)) > 0.02 * $vdd} {
        error "output has not settled by [format %.4g $stop] s\
            ([format %.4g [lindex $out end]] V)"
    }

    # Energy from the supplies beyond leakage, less the load's charge where they give it
    set energy [waveform::integral $times $power $start $stop]
    set leakage [expr {0.5 * ([lindex $power 0] + [lindex $power end]) * ($stop - $start)}]
    set energy [expr {$energy - $leakage}]
    if {$direction eq "rise"} {
        set energy [expr {$energy - [dict get $run load] * $vdd * $vdd}]
    }
    return [dict create delay_s [expr {$middle - $input_middle}] \
        slew_s [expr {abs($high - $low)}] energy_j $energy]
}

# Characterise one cell at one corner into a result file
proc characterise::cell {cell corner netlist folder result} {
    load_cells
    file delete -force $folder
    file mkdir $folder
    set runs [plan $cell $corner]
    set deck_path [file join $folder session.sp]
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $cell $corner $netlist $runs [file normalize $folder]]
    close $channel

    puts "characterise.tcl: $cell $corner, [llength $runs] runs in one ngspice session"
    flush stdout
    set started [clock milliseconds]
    session [file normalize $deck_path] [file normalize [file join $folder session.log]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set text [collect $cell $corner $runs $folder]
    dict set text runs [llength $runs]
    dict set text seconds $seconds

    set channel [open $result.tmp w]
    puts $channel "# Generated by char/characterise.tcl from build/extracted/$cell.spice; do not edit"
    puts $channel [list set result $text]
    close $channel
    file rename -force $result.tmp $result
    puts "characterise.tcl: wrote $result ([format %.1f $seconds] s in ngspice)"
}

# Measure every run of a session from its folder and reduce them to figures
#
# A run whose file is missing or garbled, or whose waveform lacks a crossing, stops
# the cell with a message that names the run's arc, side state and grid point.
proc characterise::collect {cell corner runs folder} {
    set measured {}
    set number 0
    foreach run $runs {
        set path [file join $folder run$number.txt]
        if {[catch {measure $cell $corner $run $path} figures]} {
            error "characterise.tcl: $cell $corner run $number ([dict get $run label]): $figures"
        }
        lappend measured [dict remove $run sources pull0 pull1 current force \
            force_conductance] $figures
        incr number
    }
    return [summarise $cell $corner $measured]
}

# Reduce the runs to Liberty figures
#
# Each table entry takes the slowest of the side states and starts that its arc
# allows, for the delay and the slew alike; energy is the mean over the side states
# from the settled start.
proc characterise::summarise {cell corner measured} {
    set arcs [arcs::find $cell]
    set loads [load_index $cell]
    set tables [dict create]
    set capacitance [dict create]
    set leakage {}
    set output_capacitance {}
    foreach {run figures} $measured {
        switch -- [dict get $run kind] {
            leakage {
                lappend leakage [list [dict get $run state] [dict get $figures leakage_w]]
            }
            capacitance {
                dict lappend capacitance [list [dict get $run pin] [dict get $run edge]] \
                    [dict get $figures capacitance_f]
            }
            output_capacitance {
                set output_capacitance [expr {0.5 * ([dict get $figures rise_f] \
                    + [dict get $figures fall_f])}]
            }
            default {
                set key [list [dict get $run arc] [dict get $run output] \
                    [dict get $run slew_index] [dict get $run load_index]]
                dict lappend tables $key [list [dict get $run history] $figures]
            }
        }
    }

    variable slews
    set result [dict create cell $cell corner $corner slews $slews loads $loads \
        output_capacitance_f $output_capacitance leakage $leakage]
    dict for {key values} $capacitance {
        dict set result capacitance $key [mean $values]
    }

    set arc_number 0
    foreach arc $arcs {
        incr arc_number
        set outputs {}
        foreach transition [dict get $arc transitions] {
            lappend outputs [lindex $transition 1]
        }
        set entry [dict remove $arc transitions]
        set figures_wanted {delay_s slew_s energy_j}
        if {[dict get $arc type] eq "three_state_disable"} {
            set figures_wanted {delay_s slew_s}
        }
        foreach output [lsort -unique $outputs] {
            # Count the runs that each history owes a grid point
            set expected [dict create]
            foreach transition [dict get $arc transitions] {
                if {[lindex $transition 1] ne $output} {
                    continue
                }
                foreach side [lindex $transition 2] {
                    foreach start [starts $cell [dict get $arc type] [dict get $arc pin] $side] {
                        dict incr expected [lindex $start 0]
                    }
                }
            }
            set run_count [tcl::mathop::+ {*}[dict values $expected]]
            foreach figure $figures_wanted {
                set rows {}
                for {set slew 0} {$slew < 7} {incr slew} {
                    set row {}
                    for {set load 0} {$load < 7} {incr load} {
                        set column [expr {[dict get $arc type] eq "three_state_disable" ? 0 : $load}]
                        set key [list $arc_number $output $slew $column]
                        set place "arc [dict get $arc type] [dict get $arc pin] $output, slew $slew, load $column"
                        if {![dict exists $tables $key]} {
                            error "characterise.tcl: $cell $corner has no result for $place"
                        }

                        # Every side state and start must be there, or the slowest
                        # could be missing
                        set runs [dict get $tables $key]
                        dict for {history wanted} $expected {
                            set count [llength [lsearch -all -exact -index 0 $runs $history]]
                            if {$count != $wanted} {
                                error "characterise.tcl: $cell $corner has $count of\
                                    $wanted $history runs for $place"
                            }
                        }
                        if {[llength $runs] != $run_count} {
                            error "characterise.tcl: $cell $corner has [llength $runs] runs,\
                                not $run_count, for $place"
                        }

                        # Energy is taken from settled starts only, so that the other
                        # starts' history is not counted
                        set values {}
                        foreach pair $runs {
                            lassign $pair history figures
                            if {$figure eq "energy_j" && $history ne "settled"} {
                                continue
                            }
                            if {![dict exists $figures $figure]} {
                                error "characterise.tcl: $cell $corner has no $figure for $place"
                            }
                            lappend values [dict get $figures $figure]
                        }
                        lappend row [expr {$figure eq "energy_j" ? [mean $values] : [greatest $values]}]
                    }
                    lappend rows $row
                }
                dict set entry tables $output $figure $rows
            }
        }
        dict lappend result arcs $entry
    }
    return $result
}

proc characterise::mean {values} {
    if {[llength $values] == 0} {
        error "characterise.tcl: mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc characterise::greatest {values} {
    if {[llength $values] == 0} {
        error "characterise.tcl: greatest of no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Run from the command line
proc characterise::main {argv} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER NETLIST RUN_FOLDER RESULT"
        exit 2
    }
    if {[catch {cell {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    characterise::main $::argv
}
