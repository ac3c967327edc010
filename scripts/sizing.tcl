# Sizing study on the schematic

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root char corners.tcl]
source [file join $root benches figures.tcl]
source [file join $root benches sleep.tcl]
source [file join $root benches chain.tcl]

namespace eval sizing {
    variable cells {cvg_inv_f_1 cvg_nand2_f_1 cvg_a21oi_f_1 cvg_nor2_h_1 cvg_o21ai_h_1}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable typical tt_025C_1v80

    # Mean delays this close to the least count as equal
    variable tie 0.02

    # Ratio window of the specification and the guard kept inside it
    variable window {0.80 1.25}
    variable guard 0.02

    # Sleep rows of the specification, and the guard kept below them
    variable sleep_limit 0.5
    variable sleep_guard 0.05

    # Gate pitch of a row, in um, for channels longer than the least
    variable column_pitch 0.43

    # Junction estimate per um of width, as Magic extracts the drawn cells: the
    # contacted end of a strip, a contacted diffusion between two gates and an
    # uncontacted one between two series gates, each side taking its half
    variable end_extent 0.26
    variable contacted_extent 0.135
    variable shared_extent 0.105

    # Supply row of the specification: gated VDD current over the twin's, worst state
    variable static_limit 0.98

    # Grid of each cell: finger widths in um, l the pull-down's channel length in
    # um, and the finger counts of the data nfets (fn), data pfets (fp) and the
    # sleep device (fs). Every finger is drawn as its own device, so each keeps
    # the model bin of its own width.
    variable grids {
        cvg_inv_f_1 {
            wn {0.42 0.52 0.65} wp {0.64 0.75 0.84 1.0} ws {0.42 0.52 0.65} l {0.15}
            fn {1} fp {1 2} fs {1 2 3}
        }
        cvg_nand2_f_1 {
            wn {0.42 0.52 0.65} wp {0.64 0.75 0.84 1.0} ws {0.42 0.52 0.65} l {0.15}
            fn {1} fp {1 2} fs {1 2 3}
        }
        cvg_a21oi_f_1 {
            wn {0.42 0.52 0.65} wp {0.75 0.84 1.0} ws {0.42 0.65} l {0.15}
            fn {1} fp {1 2} fs {1 2 3}
        }
        cvg_nor2_h_1 {
            wn {0.42 0.65} wp {0.84 1.0} ws {0.75 1.0} l {0.15 0.35 0.4 0.45 0.5}
            fn {1} fp {1 2} fs {1 2 3}
        }
        cvg_o21ai_h_1 {
            wn {0.42 0.65} wp {0.84 1.0} ws {0.75 1.0} l {0.15 0.35 0.4 0.45 0.5}
            fn {1} fp {1 2} fs {1 2 3}
        }
    }

    # Order of a point's sizes
    variable sizes {wn wp ws l fn fp fs}

    # Devices of each cell: drain gate source bulk, width and length parameters
    variable devices {
        cvg_inv_f_1 {
            mp {y a vpwr vpb} p wp wl
            mn {y a foot vnb} n wn l
            ms {foot s vgnd vnb} n ws wl
        }
        cvg_nand2_f_1 {
            mpa {y a vpwr vpb} p wp wl
            mpb {y b vpwr vpb} p wp wl
            mna {y a stack vnb} n wn l
            mnb {stack b foot vnb} n wn l
            ms {foot s vgnd vnb} n ws wl
        }
        cvg_a21oi_f_1 {
            mpa1 {up a1 vpwr vpb} p wp wl
            mpa2 {up a2 vpwr vpb} p wp wl
            mpb1 {y b1 up vpb} p wp wl
            mna1 {y a1 mid vnb} n wn l
            mna2 {mid a2 foot vnb} n wn l
            mnb1 {y b1 foot vnb} n wn l
            ms {foot s vgnd vnb} n ws wl
        }
        cvg_nor2_h_1 {
            ms {head s_b vpwr vpb} p ws wl
            mpa {stack a head vpb} p wp wl
            mpb {y b stack vpb} p wp wl
            mna {y a vgnd vnb} n wn l
            mnb {y b vgnd vnb} n wn l
        }
        cvg_o21ai_h_1 {
            ms {head s_b vpwr vpb} p ws wl
            mpa1 {mid a1 head vpb} p wp wl
            mpa2 {y a2 mid vpb} p wp wl
            mpb1 {y b1 head vpb} p wp wl
            mna1 {low a1 vgnd vnb} n wn l
            mna2 {low a2 vgnd vnb} n wn l
            mnb1 {y b1 low vnb} n wn l
        }
    }

    # Diffusion strips of each cell as drawn: the node a strip starts at and its
    # devices in order. Data fingers repeat the strip's data devices, every other
    # pass reversed. Sleep fingers fold in place; a header's start at whichever
    # terminal lets the strip go on, and two or more footer fingers take a strip
    # of their own that starts at VGND.
    variable strips {
        cvg_inv_f_1 {{vpwr mp} {y mn ms}}
        cvg_nand2_f_1 {{vpwr mpa mpb} {y mna mnb ms}}
        cvg_a21oi_f_1 {{up mpa2 mpa1 mpb1} {foot mna2 mna1 mnb1 ms}}
        cvg_nor2_h_1 {{vpwr ms mpa mpb} {vgnd mnb mna}}
        cvg_o21ai_h_1 {{vpwr ms mpa1 mpa2 mpb1} {low mna1 mna2 mnb1}}
    }

    # Data inputs before and after the cell is woken: the output floats at one
    # rail and must be driven to the other, the receiver's controlled level
    variable wake {
        cvg_inv_f_1 {before {A 0} after {A 1}}
        cvg_nand2_f_1 {before {A 1 B 0} after {A 1 B 1}}
        cvg_a21oi_f_1 {before {A1 0 A2 0 B1 0} after {A1 0 A2 0 B1 1}}
        cvg_nor2_h_1 {before {A 1 B 0} after {A 0 B 0}}
        cvg_o21ai_h_1 {before {A1 1 A2 0 B1 1} after {A1 1 A2 0 B1 0}}
    }
}

# Estimate a cell's width in sites from its gate columns
#
# A row holds one gate column per finger; a channel longer than 0.15 um adds its
# extra length in columns. The cell takes one site more than its fuller row, and
# never fewer than its kit twin. Two or more sleep fingers alternate their
# virtual-rail and rail contacts, so they sit in a diffusion of their own with a
# strap to the data devices, which costs one more site.
proc sizing::sites {cell point} {
    variable devices
    variable column_pitch
    set columns [dict create n 0.0 p 0.0]
    foreach {name nodes type width_name length_name} [dict get $devices $cell] {
        set length [expr {$length_name eq "l" ? [dict get $point l] : 0.15}]
        set each [expr {1.0 + ($length - 0.15) / $column_pitch}]
        set count [dict get $point [finger_name $width_name]]
        dict set columns $type [expr {[dict get $columns $type] + $count * $each}]
    }
    set fuller [expr {max([dict get $columns n], [dict get $columns p])}]
    set estimate [expr {int(ceil($fuller - 1e-9)) + 1}]
    if {[dict get $point fs] > 1} {
        incr estimate
    }
    return [expr {max($estimate, [cvg_cell $cell twin_sites])}]
}

# Finger count that goes with a width
proc sizing::finger_name {width_name} {
    return [string map {wn fn wp fp ws fs} $width_name]
}

# Every point of a cell's grid, grouped by finger arrangement
proc sizing::points {cell} {
    set points {}
    foreach arrangement [arrangements $cell] {
        lappend points {*}[arranged $cell $arrangement]
    }
    return $points
}

# Finger arrangements of a cell, as dicts of fn fp fs
proc sizing::arrangements {cell} {
    variable grids
    set grid [dict get $grids $cell]
    set result {}
    foreach fn [dict get $grid fn] {
        foreach fp [dict get $grid fp] {
            foreach fs [dict get $grid fs] {
                lappend result [dict create fn $fn fp $fp fs $fs]
            }
        }
    }
    return $result
}

# Points of one finger arrangement
proc sizing::arranged {cell arrangement} {
    variable grids
    set grid [dict get $grids $cell]
    set points {}
    foreach wn [dict get $grid wn] {
        foreach wp [dict get $grid wp] {
            foreach ws [dict get $grid ws] {
                foreach l [dict get $grid l] {
                    lappend points [dict merge [dict create wn $wn wp $wp ws $ws l $l] $arrangement]
                }
            }
        }
    }
    return $points
}

# Name an arrangement for its run folder
proc sizing::arrangement_name {arrangement} {
    return "fn[dict get $arrangement fn]_fp[dict get $arrangement fp]_fs[dict get $arrangement fs]"
}

# Total width of a device group of a point
proc sizing::total {point width_name} {
    return [expr {[dict get $point $width_name] * [dict get $point [finger_name $width_name]]}]
}

# Devices of a cell as a dict of name to {nodes type width_name length_name}
proc sizing::table {cell} {
    variable devices
    set result [dict create]
    foreach {name nodes type width_name length_name} [dict get $devices $cell] {
        dict set result $name [list $nodes $type $width_name $length_name]
    }
    return $result
}

# Lay out a cell's diffusion strips for a finger arrangement
#
# Returns one list for each strip, alternating nodes and device names, from the
# first node to the last.
proc sizing::expand {cell arrangement} {
    variable strips
    set table [table $cell]
    set footer [expr {[cvg_cell $cell kind] eq "footer"}]
    set plan {}
    foreach strip [dict get $strips $cell] {
        if {$footer && [dict get $arrangement fs] > 1 && "ms" in $strip} {
            lappend plan [lsearch -all -inline -not -exact $strip ms] {vgnd ms}
        } else {
            lappend plan $strip
        }
    }

    set result {}
    foreach strip $plan {
        set start [lindex $strip 0]
        set names [lrange $strip 1 end]
        set data [lsearch -all -inline -not -exact $names ms]
        if {[llength $data] == 0} {
            set passes {}
        } else {
            set type [lindex [dict get $table [lindex $data 0]] 1]
            set count [dict get $arrangement [expr {$type eq "n" ? "fn" : "fp"}]]
            set passes {}
            for {set pass 0} {$pass < $count} {incr pass} {
                lappend passes {*}[expr {$pass % 2 ? [lreverse $data] : $data}]
            }
        }
        set order $passes
        if {[lindex $names 0] eq "ms"} {
            set order [concat [lrepeat [dict get $arrangement fs] ms] $order]
        } elseif {[lindex $names end] eq "ms"} {
            lappend order {*}[lrepeat [dict get $arrangement fs] ms]
        }

        # A first device that would leave the strip at a dead end starts from its
        # other terminal
        set laid [walk $table $start $order]
        if {$laid eq ""} {
            lassign [lindex [dict get $table [lindex $order 0]] 0] drain gate source
            set laid [walk $table [expr {$start eq $drain ? $source : $drain}] $order]
        }
        if {$laid eq ""} {
            error "$cell: strip {$strip} cannot be laid out with [arrangement_name $arrangement]"
        }
        lappend result $laid
    }
    return $result
}

# Walk a strip from a node through devices in order; empty when one does not join
proc sizing::walk {table node order} {
    set laid [list $node]
    foreach name $order {
        lassign [lindex [dict get $table $name] 0] drain gate source
        if {$node eq $drain} {
            set node $source
        } elseif {$node eq $source} {
            set node $drain
        } else {
            return ""
        }
        lappend laid $name $node
    }
    return $laid
}

# Diffusion kind of each side of each finger, from the laid-out strips
#
# A strip's two ends are contacted ends. A node between two gates is contacted
# when it is a port or appears elsewhere in the cell, else shared uncontacted.
# Returns, in strip order, {device drain_node drain_kind source_node source_kind}.
proc sizing::sides {cell arrangement} {
    set table [table $cell]
    set laid [expand $cell $arrangement]
    set ports [string tolower [cvg_ports $cell]]
    set count [dict create]
    foreach strip $laid {
        foreach {node name} $strip {
            dict incr count $node
        }
    }
    set result {}
    foreach strip $laid {
        set last [expr {[llength $strip] - 1}]
        for {set index 1} {$index < $last} {incr index 2} {
            set name [lindex $strip $index]
            set kinds {}
            foreach position [list [expr {$index - 1}] [expr {$index + 1}]] {
                set node [lindex $strip $position]
                if {$position == 0 || $position == $last} {
                    set kind end
                } elseif {$node in $ports || [dict get $count $node] > 1} {
                    set kind contacted
                } else {
                    set kind shared
                }
                dict set kinds $node $kind
            }
            lassign [lindex [dict get $table $name] 0] drain gate source
            lappend result [list $name $drain [dict get $kinds $drain] $source [dict get $kinds $source]]
        }
    }
    return $result
}

# Area and perimeter of one side of a channel of a width, for a diffusion kind
proc sizing::junction {kind width} {
    variable end_extent
    variable contacted_extent
    variable shared_extent
    switch -- $kind {
        end {
            return [list "$end_extent*$width" "2*($width+$end_extent)"]
        }
        contacted {
            return [list "$contacted_extent*$width" "$width+2*$contacted_extent"]
        }
        shared {
            return [list "$shared_extent*$width" "$width+2*$shared_extent"]
        }
    }
    error "unknown diffusion kind $kind"
}

# Write the cell's schematic with its finger widths as parameters
proc sizing::schematic {cell arrangement} {
    set table [table $cell]
    set ports [string tolower [cvg_ports $cell]]
    set lines [list ".subckt $cell $ports"]
    set fingers [dict create]
    foreach side [sides $cell $arrangement] {
        lassign $side name drain drain_kind source source_kind
        lassign [dict get $table $name] nodes type width_name length_name
        set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
        set length [expr {$length_name eq "l" ? "{l}" : "0.15"}]
        lassign [junction $drain_kind $width_name] ad pd
        lassign [junction $source_kind $width_name] as ps
        dict incr fingers $name
        set finger [dict get $fingers $name]
        lappend lines "x${name}_$finger [join $nodes] $model w={$width_name} l=$length\
            ad={$ad} pd={$pd} as={$as} ps={$ps}"
    }
    lappend lines ".ends $cell"
    return $lines
}

# Ports of a subcircuit from its .subckt line, in upper case
proc sizing::ports {text} {
    if {![regexp -nocase -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "no .subckt line"
    }
    return [string toupper [string trim $ports]]
}

# Measure commands for the middle stage of each chain
proc sizing::chain_measures {cell prefix label file} {
    set lines {}
    foreach input [cvg_cell $cell inputs] {
        set tag [string tolower $input]
        set one ${prefix}${tag}1
        set two ${prefix}${tag}2
        lappend lines "meas tran rise trig v($one) val=\$&half fall=1 targ v($two) val=\$&half rise=1 > /dev/null"
        lappend lines "meas tran fall trig v($one) val=\$&half rise=1 targ v($two) val=\$&half fall=1 > /dev/null"
        lappend lines "echo \"$label $input \$&rise \$&fall\" >> $file"
        lappend lines "unlet rise fall"
    }
    return $lines
}

# Kit netlist of a cell, extracted by signoff extract or the kit's own SPICE
proc sizing::kit_cell {cell extracted} {
    global root env
    if {$extracted} {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "$path is missing; run make first"
        }
    } else {
        set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
    return [figures::subcircuit [figures::text $path] $cell $path]
}

# Sleep-net driver and receiver of a cell's kind
proc sizing::receiver {cell} {
    return [expr {[cvg_cell $cell kind] eq "footer" ? "sky130_fd_sc_hd__nand2_1" : "sky130_fd_sc_hd__nor2_1"}]
}

# Circuits of the transient: FO4 chains, sleep pin charge and wake-up
proc sizing::timing_circuits {cell} {
    set kind [cvg_cell $cell kind]
    set sleep [cvg_cell $cell sleep]
    set inputs [cvg_cell $cell inputs]
    set receiver [receiver $cell]

    # FO4 chains
    set lines [list "vin in 0 pulse(0 {vdd} 0.5n 100p 100p 2.9n 20n)"]
    lappend lines {*}[chain::stages $cell g $cell [cvg_ports $cell] vdd in]

    # Sleep pin charge over one edge, cell awake and driven
    set levels [dict create]
    foreach input $inputs {
        dict set levels $input [expr {$kind eq "footer" ? 0 : 1}]
    }
    set pins [chain::pins $cell $levels cap_y vdd]
    dict set pins $sleep cap_s
    lappend lines [chain::place xcap [cvg_ports $cell] $pins $cell]
    lappend lines "vcap_s cap_s 0 pwl(0 0 1n 0 1.1n {vdd})"

    # Wake-up: asleep at 0.3 ns, inputs move at 1.3 ns, awake at 3.5 ns
    variable wake
    set before [dict get $wake $cell before]
    set after [dict get $wake $cell after]
    set pins [dict create VGND 0 VNB 0 VPB vdd VPWR vdd [cvg_cell $cell output] wake_y $sleep wake_s]
    foreach input $inputs {
        set from [dict get $before $input]
        set to [dict get $after $input]
        set node wake_[string tolower $input]
        dict set pins $input $node
        set start [expr {$from ? "{vdd}" : "0"}]
        set end [expr {$to ? "{vdd}" : "0"}]
        lappend lines "vwake_[string tolower $input] $node 0 pwl(0 $start 1.3n $start 1.4n $end)"
    }
    lappend lines [chain::place xwake [cvg_ports $cell] $pins $cell]
    set drive_awake [expr {$kind eq "footer" ? 0 : "{vdd}"}]
    set drive_asleep [expr {$kind eq "footer" ? "{vdd}" : 0}]
    lappend lines "vwake_in wake_in 0 pwl(0 $drive_awake 0.3n $drive_awake 0.4n $drive_asleep\
        3.5n $drive_asleep 3.6n $drive_awake)"
    lappend lines "xwake_driver wake_in 0 0 vdd vdd wake_s sky130_fd_sc_hd__inv_1"
    lappend lines "xwake_receiver wake_y wake_s 0 0 vdd vdd wake_r $receiver"
    lappend lines "xwake_load wake_r 0 0 vdd vdd wake_load sky130_fd_sc_hd__inv_1"

    return $lines
}

# Sleeping cells side by side for the DC states
#
# variants lists a label, a subcircuit and its ports for each cell. Each has its
# own supplies and drives its own receiver, whose side input holds it asleep.
# Data inputs are the nodes state_INPUT, driven by the sources vstate_INPUT.
proc sizing::sleep_circuit {cell vdd variants} {
    set asleep [expr {[cvg_cell $cell kind] eq "footer" ? 0 : $vdd}]
    set receiver [receiver $cell]
    set lines [list "vrest rest 0 $asleep"]
    foreach input [cvg_cell $cell inputs] {
        set node state_[string tolower $input]
        lappend lines "v$node $node 0 dc 0"
    }
    foreach {label subckt ports} $variants {
        lappend lines "v${label}_vpwr ${label}_vpwr 0 {vdd}" "v${label}_vpb ${label}_vpb 0 {vdd}"
        lappend lines "v${label}_vgnd ${label}_vgnd 0 0" "v${label}_vnb ${label}_vnb 0 0"
        set pins [dict create VGND ${label}_vgnd VNB ${label}_vnb VPB ${label}_vpb VPWR ${label}_vpwr \
            [cvg_cell $cell output] ${label}_y [cvg_cell $cell sleep] rest]
        foreach input [cvg_cell $cell inputs] {
            dict set pins $input state_[string tolower $input]
        }
        lappend lines [chain::place x$label $ports $pins $subckt]
        lappend lines "x${label}_receiver ${label}_y rest 0 0 vdd vdd ${label}_r $receiver"
    }
    return $lines
}

# Control lines that solve every input state and write the supply currents
#
# Each state gives a line: dc, the input bits, then VPWR, VPB, VGND and VNB of
# each label in turn.
proc sizing::state_lines {cell vdd labels results} {
    set inputs [cvg_cell $cell inputs]
    set lines {}
    for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
        set bits {}
        set index 0
        foreach input $inputs {
            set bit [expr {($state >> ([llength $inputs] - 1 - $index)) & 1}]
            lappend bits $bit
            lappend lines "alter vstate_[string tolower $input] dc = [expr {$bit ? $vdd : 0}]"
            incr index
        }
        lappend lines "op"
        set currents {}
        foreach label $labels {
            foreach pin {vpwr vpb vgnd vnb} {
                lappend currents "\$&i(v${label}_$pin)"
            }
        }
        lappend lines "echo \"dc [join $bits {}] [join $currents]\" >> $results" "destroy"
    }
    foreach input $inputs {
        lappend lines "alter vstate_[string tolower $input] dc = 0"
    }
    return $lines
}

# Deck of one cell at one corner, stepping every grid point
#
# The transient (FO4 chains, sleep pin charge, wake-up) runs only where timing is
# judged; the sleep states are solved at DC at every corner.
proc sizing::grid_deck {cell corner points results transient} {
    set settings [corners::get $corner]
    set vdd [dict get $settings voltage]
    set twin [cvg_cell $cell twin]
    set receiver [receiver $cell]

    set lines [list "* $cell sizing grid at $corner"]
    lappend lines {*}[corners::model_lines $corner]
    lappend lines ".option seed=1 gmin=1e-15" ".temp [dict get $settings temperature]"
    set first [lindex $points 0]
    foreach point $points {
        if {[dict filter $point key fn fp fs] ne [dict filter $first key fn fp fs]} {
            error "one session takes one finger arrangement"
        }
    }
    lappend lines ".param vdd=$vdd wn=[dict get $first wn] wp=[dict get $first wp]\
        ws=[dict get $first ws] l=[dict get $first l] wl=0.15"
    lappend lines {*}[schematic $cell [dict filter $first key fn fp fs]]
    set twin_text [kit_cell $twin 1]
    lappend lines {*}$twin_text
    foreach kit [lsort -unique [list $receiver sky130_fd_sc_hd__inv_1]] {
        if {$kit ne $twin} {
            lappend lines {*}[kit_cell $kit 1]
        }
    }

    lappend lines "vdd vdd 0 {vdd}"
    if {$transient} {
        lappend lines {*}[timing_circuits $cell]
    }

    # Asleep beside the extracted twin, each into a receiver, for the DC states
    lappend lines {*}[sleep_circuit $cell $vdd [list dut $cell [cvg_ports $cell] \
        twin $twin [ports [join $twin_text \n]]]]

    # Step every grid point in one session
    lappend lines ".control" "set num_threads=1" "option numdgt=7"
    set number 0
    foreach point $points {
        foreach name {wn wp ws l} {
            lappend lines "alterparam $name=[dict get $point $name]"
        }
        lappend lines "reset"
        lappend lines "echo \"point $number [dict values $point]\" >> $results"
        if {$transient} {
            lappend lines "tran 5p 8n 0 10p"
            lappend lines "let half = 0.5*v(vdd)\[0\]"
            lappend lines {*}[chain_measures $cell g fo4 $results]
            lappend lines "meas tran charge integ i(vcap_s) from=0.5n to=3n > /dev/null"
            lappend lines "meas tran wake_low min v(wake_r) from=3.5n to=8n > /dev/null"
            lappend lines "meas tran wake_high max v(wake_r) from=3.5n to=8n > /dev/null"
            lappend lines "meas tran wake_end find v(wake_r) at=8n > /dev/null"
            lappend lines "echo \"wake \$&charge \$&wake_low \$&wake_high \$&wake_end\" >> $results"
            lappend lines "unlet charge wake_low wake_high wake_end"
        }
        lappend lines {*}[state_lines $cell $vdd {dut twin} $results]
        lappend lines "destroy all"
        incr number
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Netlist text of a reference variant, renamed so that a schematic and an
# extraction of one cell can sit in the same deck
proc sizing::variant_text {cell label name extracted} {
    global root
    if {$name eq $cell} {
        set path [file join $root [expr {$extracted ? "build/extracted/$cell.spice" : "cells/$cell/$cell.cdl"}]]
        if {![file readable $path]} {
            error "$path is missing; run make first"
        }
        set text [join [figures::subcircuit [figures::text $path] $cell $path] \n]
        if {!$extracted} {
            set text [with_junctions $text $cell]
        }
    } else {
        set text [join [kit_cell $name $extracted] \n]
    }
    regsub -all -line -nocase "^(\\.subckt|\\.ends)\\s+$name\\M" $text "\\1 ${label}_$name" text
    return $text
}

# Deck of the references at one corner
#
# The twin's SPICE and extraction and, for a drawn cell, its schematic with the
# junction estimate and its extraction, each in its own FO4 chain where timing is
# judged. The extractions and the drawn schematic also sleep side by side at DC.
proc sizing::reference_deck {cell corner drawn results transient} {
    set settings [corners::get $corner]
    set vdd [dict get $settings voltage]
    set twin [cvg_cell $cell twin]
    set lines [list "* $cell sizing references at $corner"]
    lappend lines {*}[corners::model_lines $corner]
    lappend lines ".option seed=1 gmin=1e-15" ".temp [dict get $settings temperature]"
    lappend lines ".param vdd=$vdd"
    lappend lines "vdd vdd 0 {vdd}" "vin in 0 pulse(0 {vdd} 0.5n 100p 100p 2.9n 20n)"
    lappend lines {*}[kit_cell [receiver $cell] 1]

    set variants [list twin_schematic $twin 0 twin_extracted $twin 1]
    if {$drawn} {
        lappend variants drawn_schematic $cell 0 drawn_extracted $cell 1
    }
    set measures {}
    set sleeping {}
    foreach {label name extracted} $variants {
        set text [variant_text $cell $label $name $extracted]
        lappend lines $text
        if {$transient} {
            lappend lines {*}[chain::stages $cell $label ${label}_$name [ports $text] vdd in]
            lappend measures {*}[chain_measures $cell $label "chain $label" $results]
        }
        if {$label ne "twin_schematic"} {
            lappend sleeping $label ${label}_$name [ports $text]
        }
    }
    lappend lines {*}[sleep_circuit $cell $vdd $sleeping]

    lappend lines ".control" "set num_threads=1" "option numdgt=7"
    set labels [lmap {label subckt ports} $sleeping {set label}]
    lappend lines "echo \"labels $labels\" >> $results"
    if {$transient} {
        lappend lines "tran 5p 8n 0 10p" "let half = 0.5*v(vdd)\[0\]"
        lappend lines {*}$measures
        lappend lines "destroy all"
    }
    lappend lines {*}[state_lines $cell $vdd $labels $results]
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Run one ngspice session in a folder of its own, failing on any error it reports
proc sizing::run {deck folder} {
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    set log [figures::text [file join $folder run.log]]
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    foreach pattern {{(?i)\merror\M[^\n]*} {(?i)timestep too small[^\n]*}
            {(?i)singular matrix[^\n]*} {(?i)[^\n]*\mfailed\M[^\n]*}} {
        if {[regexp $pattern $log found]} {
            error "ngspice reported \"[string trim $found]\" in $folder/run.log"
        }
    }
}

# Transistor lines of a netlist's text
#
# Returns the devices as figures::parse_devices reads them, with names, nodes and
# model in lower case and a type of n, p or empty for another model.
proc sizing::transistor_lines {text} {
    set result {}
    foreach entry [figures::parse_devices [split [regsub -all {\n\+} $text " "] \n] "the netlist"] {
        foreach key {name drain gate source body model} {
            dict set entry $key [string tolower [dict get $entry $key]]
        }
        set model [dict get $entry model]
        dict set entry type [expr {[string match *nfet* $model] ? "n" : [string match *pfet* $model] ? "p" : ""}]
        lappend result $entry
    }
    return $result
}

# Devices of a hand-written schematic, each matched to a device of the study
#
# Returns a list of {study_name line drain source width length}, in the
# schematic's order. A device that matches no study device, or two, fails.
proc sizing::drawn_devices {text cell} {
    variable devices
    set table [dict get $devices $cell]
    set result {}
    foreach entry [transistor_lines $text] {
        dict with entry {}
        if {[dict exists $sizes ad] || [dict exists $sizes as]} {
            error "schematic device already has junctions: $line"
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "no $key in \"$line\""
            }
        }
        set found {}
        foreach {study nodes kind width_name length_name} $table {
            lassign $nodes d g s b
            if {$kind eq $type && $g eq $gate && $b eq $body
                    && [lsort [list $d $s]] eq [lsort [list $drain $source]]} {
                lappend found $study
            }
        }
        if {[llength $found] != 1} {
            error "$cell: device \"$line\" matches [expr {[llength $found] ? "devices $found" : "no device"}]\
                of the study"
        }
        lappend result [list [lindex $found 0] $line $drain $source \
            [figures::number [dict get $sizes w] "w of $line"] [figures::number [dict get $sizes l] "l of $line"]]
    }
    return $result
}

# Grid point of a hand-written schematic: widths, pull-down length and finger counts
#
# The devices of one size name must share one width and length, and the data
# devices of one type one finger count.
proc sizing::drawn_point {text cell} {
    variable devices
    set table [table $cell]
    set found [drawn_devices $text $cell]
    set point [dict create]
    set counts [dict create]
    foreach entry $found {
        lassign $entry name line drain source width length
        dict incr counts $name
        lassign [dict get $table $name] nodes type width_name length_name
        foreach {key value} [list $width_name $width $length_name $length] {
            if {[dict exists $point $key] && abs([dict get $point $key] - $value) > 1e-9} {
                error "$cell: $key is both [dict get $point $key] and $value"
            }
            dict set point $key $value
        }
    }
    if {[dict exists $point wl] && abs([dict get $point wl] - 0.15) > 1e-9} {
        error "$cell: sleep devices and pull-ups must have L = 0.15, not [dict get $point wl]"
    }
    foreach {name nodes type width_name length_name} [dict get $devices $cell] {
        if {![dict exists $counts $name]} {
            error "$cell: the schematic has no device $name ([join $nodes])"
        }
        set finger [finger_name $width_name]
        set count [dict get $counts $name]
        if {[dict exists $point $finger] && [dict get $point $finger] != $count} {
            error "$cell: $name has $count fingers, other devices of $width_name [dict get $point $finger]"
        }
        dict set point $finger $count
    }
    if {![dict exists $point l]} {
        dict set point l 0.15
    }
    set result [dict create]
    foreach name $sizing::sizes {
        dict set result $name [dict get $point $name]
    }
    return $result
}

# Give a hand-written schematic the study's junction estimate, finger by finger
proc sizing::with_junctions {text cell} {
    set point [drawn_point $text $cell]
    set queues [dict create]
    foreach side [sides $cell [dict filter $point key fn fp fs]] {
        dict lappend queues [lindex $side 0] [lrange $side 1 end]
    }
    set replaced [dict create]
    foreach entry [drawn_devices $text $cell] {
        lassign $entry name line drain source width
        set queue [dict get $queues $name]
        lassign [lindex $queue 0] first first_kind second second_kind
        dict set queues $name [lrange $queue 1 end]
        if {$drain eq $first} {
            lassign [list $first_kind $second_kind] drain_kind source_kind
        } else {
            lassign [list $second_kind $first_kind] drain_kind source_kind
        }
        set values {}
        foreach side {d s} kind [list $drain_kind $source_kind] {
            lassign [junction $kind $width] area perimeter
            lappend values [format "a%s=%.6g p%s=%.6g" $side [expr $area] $side [expr $perimeter]]
        }
        dict set replaced $line "[string trimright $line] [join $values]"
    }
    set lines {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        lappend lines [expr {[dict exists $replaced $line] ? [dict get $replaced $line] : $line}]
    }
    return [join $lines \n]
}

# Diffusion area and perimeter of each net, summed over the device sides on it
proc sizing::diffusions {text} {
    set totals [dict create]
    foreach entry [transistor_lines $text] {
        set sizes [dict get $entry sizes]
        foreach net [list [dict get $entry drain] [dict get $entry source]] side {d s} {
            set net [string toupper $net]
            foreach key {a p} {
                if {![dict exists $sizes $key$side]} {
                    error "no $key$side in \"[dict get $entry line]\""
                }
                set value [figures::number [dict get $sizes $key$side] "$key$side of \"[dict get $entry line]\""]
                if {![dict exists $totals $net]} {
                    dict set totals $net {a 0.0 p 0.0}
                }
                dict set totals $net $key [expr {[dict get $totals $net $key] + $value}]
            }
        }
    }
    return $totals
}

# Read one session's results
#
# Each grid point gives a point line, with the transient a fo4 line per data
# input and a wake line, then a dc line per input state. Anything else, a
# missing line or a value that is not a number fails.
proc sizing::read_results {path cell transient {expected {}}} {
    variable sizes
    set inputs [cvg_cell $cell inputs]
    set states [expr {1 << [llength $inputs]}]
    set records {}
    foreach {number line} [figures::lines $path] {
        set where "[file tail [file dirname $path]]/[file tail $path] line $number"
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        set kind [lindex $words 0]
        switch -- $kind {
            point {
                if {[llength $words] != 2 + [llength $sizes]} {
                    error "$where: a point line needs its index and [llength $sizes] sizes"
                }
                if {[info exists record]} {
                    lappend records [finish $record $inputs $states $transient $where]
                }
                if {[lindex $words 1] != [llength $records]} {
                    error "$where: point [lindex $words 1] out of order"
                }
                set record [dict create fo4 {} dc {}]
                foreach name $sizes value [lrange $words 2 end] {
                    dict set record point $name [figures::number $value $where]
                }
                if {[llength $expected]} {
                    set want [lindex $expected [llength $records]]
                    foreach name $sizes {
                        if {$want eq "" || abs([dict get $record point $name] - [dict get $want $name]) > 1e-9} {
                            error "$where: point does not match the grid"
                        }
                    }
                }
            }
            fo4 {
                if {![info exists record] || [llength $words] != 4} {
                    error "$where: a fo4 line needs a point, an input and two delays"
                }
                set input [lindex $words 1]
                if {$input ni $inputs || [dict exists $record fo4 $input]} {
                    error "$where: input $input unknown or repeated"
                }
                foreach edge {rise fall} value [lrange $words 2 3] {
                    set delay [figures::number $value $where]
                    if {$delay <= 0} {
                        error "$where: delay $value is not positive"
                    }
                    dict set record fo4 $input $edge $delay
                }
            }
            wake {
                if {![info exists record] || [llength $words] != 5 || [dict exists $record wake]} {
                    error "$where: a wake line needs a point and four values, once"
                }
                foreach name {charge low high end} value [lrange $words 1 end] {
                    dict set record wake $name [figures::number $value $where]
                }
            }
            dc {
                if {![info exists record] || [llength $words] != 10} {
                    error "$where: a dc line needs a point, a state and eight currents"
                }
                set state [lindex $words 1]
                if {![regexp {^[01]+$} $state] || [string length $state] != [llength $inputs]
                        || [dict exists $record dc $state]} {
                    error "$where: state $state unknown or repeated"
                }
                set currents {}
                foreach value [lrange $words 2 end] {
                    lappend currents [figures::number $value $where]
                }
                dict set record dc $state $currents
            }
            default {
                error "$where: cannot read \"$line\""
            }
        }
    }
    if {![info exists record]} {
        error "[file tail $path]: no grid points"
    }
    lappend records [finish $record $inputs $states $transient "[file tail $path] end"]
    if {[llength $expected] && [llength $records] != [llength $expected]} {
        error "[file tail $path]: [llength $records] of [llength $expected] grid points"
    }
    return $records
}

# Read every arrangement of one cell and corner, in grid order
proc sizing::read_session {folder cell transient} {
    set records {}
    foreach arrangement [arrangements $cell] {
        set path [file join $folder [arrangement_name $arrangement] results.txt]
        lappend records {*}[read_results $path $cell $transient [arranged $cell $arrangement]]
    }
    return $records
}

# Check that a grid point's record is whole
proc sizing::finish {record inputs states transient where} {
    if {$transient} {
        if {[dict size [dict get $record fo4]] != [llength $inputs] || ![dict exists $record wake]} {
            error "$where: the point before has no timing for every input or no wake line"
        }
    } elseif {[dict size [dict get $record fo4]] > 0 || [dict exists $record wake]} {
        error "$where: timing found in a DC-only run"
    }
    if {[dict size [dict get $record dc]] != $states} {
        error "$where: the point before has [dict size [dict get $record dc]] of $states DC states"
    }
    return $record
}

# Slowest rise and fall over the data inputs, their ratio and mean
proc sizing::timing {fo4} {
    set rises [dict create]
    set falls [dict create]
    dict for {input edges} $fo4 {
        dict set rises $input [dict get $edges rise]
        dict set falls $input [dict get $edges fall]
    }
    set tplh [lindex [figures::greatest $rises] 1]
    set tphl [lindex [figures::greatest $falls] 1]
    return [dict create tplh_ps [expr {$tplh * 1e12}] tphl_ps [expr {$tphl * 1e12}] \
        ratio [figures::ratio $tplh $tphl "tplh over tphl"] \
        mean_ps [expr {($tplh + $tphl) / 2.0 * 1e12}]]
}

# Worst rail and VDD current ratios over the input states, asleep
proc sizing::sleep_ratios {dc kind} {
    set rail [dict create]
    set static [dict create]
    dict for {state currents} $dc {
        set point [dict create]
        foreach name $sleep::currents value $currents {
            dict set point $name $value
        }
        lassign [sleep::point_ratios $point $kind "state $state"] rail_ratio static_ratio
        dict set rail $state $rail_ratio
        dict set static $state $static_ratio
    }
    return [dict create rail_ratio [lindex [figures::greatest $rail] 1] \
        static_ratio [lindex [figures::greatest $static] 1] \
        static_state [lindex [figures::greatest $static] 0]]
}

# Figures of one grid point at one corner
proc sizing::evaluate {cell record vdd transient} {
    set kind [cvg_cell $cell kind]
    set result [sleep_ratios [dict get $record dc] $kind]
    if {!$transient} {
        return $result
    }
    set result [dict merge $result [timing [dict get $record fo4]]]
    dict with record wake {}
    if {$kind eq "footer"} {
        set excursion [expr {$vdd - $low}]
        set settled [expr {$end > $vdd / 2.0}]
    } else {
        set excursion $high
        set settled [expr {$end < $vdd / 2.0}]
    }
    if {!$settled} {
        error "point [dict get $record point]: the receiver ends at $end V after wake-up"
    }
    dict set result excursion_v $excursion
    dict set result sleep_pin_ff [expr {abs($charge) / $vdd * 1e15}]
    return $result
}

# Reasons that a point is refused; none for a point that may be chosen
#
# shifts holds what extraction adds on a drawn cell: ratio to the FO4 ratio, and
# typical and slow to static_ratio at each corner. Only footer cells are held to
# the supply row, since a header cell ties its twin wherever its output is driven
# low. With window 0 the ratio window is left out.
proc sizing::refusals {cell point typical slow shifts {window 1}} {
    variable sleep_limit
    variable sleep_guard
    variable static_limit
    set reasons {}
    set sites [sites $cell $point]
    set cap [expr {2 * [cvg_cell $cell twin_sites]}]
    if {$sites > $cap} {
        lappend reasons "$sites sites"
    }
    if {$window && [window_distance [dict get $typical ratio] [dict get $shifts ratio]] > 0} {
        lappend reasons [format "ratio %.3f with extraction" [expr {[dict get $typical ratio] + [dict get $shifts ratio]}]]
    }
    foreach corner {typical slow} figures [list $typical $slow] {
        set rail [dict get $figures rail_ratio]
        if {$rail > $sleep_limit - $sleep_guard} {
            lappend reasons [format "rail_ratio %.3f at %s" $rail $corner]
        }
    }
    if {[cvg_cell $cell kind] eq "footer"} {
        foreach corner {typical slow} figures [list $typical $slow] {
            set static [expr {[dict get $figures static_ratio] + [dict get $shifts $corner]}]
            if {$static > $static_limit} {
                lappend reasons [format "static_ratio %.3f at %s with extraction" $static $corner]
            }
        }
    }
    set logic [total $point [expr {[cvg_cell $cell kind] eq "footer" ? "wn" : "wp"}]]
    if {[total $point ws] > 4 * $logic + 1e-9} {
        lappend reasons "sleep device over four times the logic device"
    }
    return $reasons
}

# How far a ratio with its extraction shift lies outside the guarded window
proc sizing::window_distance {ratio shift} {
    variable window
    variable guard
    lassign $window low high
    set value [expr {$ratio + $shift}]
    return [expr {max(0.0, $low + $guard - $value, $value - ($high - $guard))}]
}

# Worst static_ratio of a point over both corners, with the extraction shifts
proc sizing::worst_static {typical slow shifts} {
    return [expr {max([dict get $typical static_ratio] + [dict get $shifts typical],
        [dict get $slow static_ratio] + [dict get $shifts slow])}]
}

# Index of the allowed point with the least FO4 mean delay
#
# Delays within the tie band of the least count as equal, since the schematic
# estimate is no closer than that to the extracted cell. Among those the
# narrower cell wins, then, for a footer cell, the lower worst static_ratio, then
# the lower worst rail_ratio and then the narrower sleep device. Where no point
# meets the ratio window, the supply row wins: of the points that every other
# limit allows, the one nearest the window is taken, the faster on a tie.
# Returns -1 when none is left.
proc sizing::choose {cell points typical slow shifts} {
    variable tie
    set footer [expr {[cvg_cell $cell kind] eq "footer"}]
    set allowed {}
    set near {}
    set index 0
    foreach point $points figures $typical low $slow {
        if {[llength [refusals $cell $point $figures $low $shifts]] == 0} {
            lappend allowed $index [dict get $figures mean_ps]
        } elseif {[llength [refusals $cell $point $figures $low $shifts 0]] == 0} {
            lappend near $index [list [window_distance [dict get $figures ratio] [dict get $shifts ratio]] \
                [dict get $figures mean_ps]]
        }
        incr index
    }
    if {[llength $allowed] == 0} {
        set best -1
        foreach {index key} $near {
            if {$best < 0 || [compare_keys $key $best_key] < 0} {
                set best $index
                set best_key $key
            }
        }
        return $best
    }
    set least [lindex [lsort -real -stride 2 -index 1 $allowed] 1]
    set best -1
    foreach {index mean} $allowed {
        if {$mean > $least * (1.0 + $tie)} {
            continue
        }
        set point [lindex $points $index]
        set figures [lindex $typical $index]
        set low [lindex $slow $index]
        set rail [expr {max([dict get $figures rail_ratio], [dict get $low rail_ratio])}]
        set static [expr {$footer ? [worst_static $figures $low $shifts] : 0.0}]
        set key [list [sites $cell $point] $static $rail [total $point ws] $mean]
        if {$best < 0 || [compare_keys $key $best_key] < 0} {
            set best $index
            set best_key $key
        }
    }
    return $best
}

# Compare two lists of numbers in order
proc sizing::compare_keys {first second} {
    foreach a $first b $second {
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

# Grid points one step away from a point in one size
proc sizing::neighbours {cell points index} {
    variable grids
    set grid [dict get $grids $cell]
    set centre [lindex $points $index]
    set result {}
    set number 0
    foreach point $points {
        set steps 0
        foreach name $sizing::sizes {
            set axis [dict get $grid $name]
            set step [expr {abs([lsearch -real $axis [dict get $point $name]] \
                - [lsearch -real $axis [dict get $centre $name]])}]
            incr steps $step
        }
        if {$steps == 1} {
            lappend result $number
        }
        incr number
    }
    return $result
}

# Run the grid of one cell at one corner, one session for each finger arrangement
proc sizing::session {cell corner folder} {
    variable typical
    set transient [expr {$corner eq $typical}]
    file delete -force $folder
    file mkdir $folder
    foreach arrangement [arrangements $cell] {
        set points [arranged $cell $arrangement]
        set name [arrangement_name $arrangement]
        puts "sizing: $cell at $corner, $name, [llength $points] points[expr {$transient ? " with FO4 chains" : ""}]"
        run [grid_deck $cell $corner $points results.txt $transient] [file join $folder $name]
    }
    read_session $folder $cell $transient
    puts "sizing: $cell at $corner done"
}

# Run the references of a cell at every corner, one session each
proc sizing::references {cell folder} {
    global root
    variable corners
    variable typical
    file delete -force $folder
    set drawn [file exists [file join $root cells $cell $cell.mag]]
    foreach corner $corners {
        set transient [expr {$corner eq $typical}]
        puts "sizing: $cell references at $corner[expr {$drawn ? " with the drawn cell" : ""}]"
        run [reference_deck $cell $corner $drawn results.txt $transient] [file join $folder $corner]
    }
    read_references $folder $cell
    puts "sizing: $cell references done"
}

# Read the references of every corner
#
# Each corner's file names the sleeping labels first, then holds a chain line
# for each label and input where timing is judged, and a dc line for each input
# state. Returns, for each label, its chain's timing, and for each sleeping label
# its currents, worst static_ratio and worst state at each corner.
proc sizing::read_references {folder cell} {
    variable corners
    variable typical
    set inputs [cvg_cell $cell inputs]
    set states [expr {1 << [llength $inputs]}]
    set result [dict create]
    set chains [dict create]
    foreach corner $corners {
        set path [file join $folder $corner results.txt]
        set labels {}
        set dc [dict create]
        foreach {number line} [figures::lines $path] {
            set where "$corner/[file tail $path] line $number"
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                labels {
                    set labels [lrange $words 1 end]
                    if {[llength $dc] || "twin_extracted" ni $labels} {
                        error "$where: the labels come first and name twin_extracted"
                    }
                    foreach label $labels {
                        if {$label ni {twin_extracted drawn_schematic drawn_extracted}} {
                            error "$where: unknown label $label"
                        }
                    }
                }
                chain {
                    if {$corner ne $typical || [llength $words] != 5} {
                        error "$where: a chain line needs a label, an input and two delays, at $typical only"
                    }
                    lassign $words kind label input rise fall
                    if {$label ni {twin_schematic twin_extracted drawn_schematic drawn_extracted}
                            || $input ni $inputs || [dict exists $chains $label $input]} {
                        error "$where: unknown or repeated $label $input"
                    }
                    foreach edge {rise fall} value [list $rise $fall] {
                        set delay [figures::number $value $where]
                        if {$delay <= 0} {
                            error "$where: delay $value is not positive"
                        }
                        dict set chains $label $input $edge $delay
                    }
                }
                dc {
                    set state [lindex $words 1]
                    if {![llength $labels] || [llength $words] != 2 + 4 * [llength $labels]} {
                        error "$where: a dc line needs a state and four currents for each label"
                    }
                    if {![regexp {^[01]+$} $state] || [string length $state] != [llength $inputs]
                            || [dict exists $dc $state]} {
                        error "$where: state $state unknown or repeated"
                    }
                    set index 2
                    foreach label $labels {
                        set currents {}
                        foreach value [lrange $words $index [expr {$index + 3}]] {
                            lappend currents [figures::number $value $where]
                        }
                        dict set dc $state $label $currents
                        incr index 4
                    }
                }
                default {
                    error "$where: cannot read \"$line\""
                }
            }
        }
        if {[dict size $dc] != $states} {
            error "$corner/[file tail $path]: [dict size $dc] of $states DC states"
        }
        foreach label $labels {
            set ratios [dict create]
            dict for {state currents} $dc {
                dict set result $label dc $corner $state [dict get $currents $label]
                if {$label eq "twin_extracted"} {
                    continue
                }
                set point [dict create]
                foreach name $sleep::currents value [concat [dict get $currents $label] \
                        [dict get $currents twin_extracted]] {
                    dict set point $name $value
                }
                dict set ratios $state [lindex [sleep::point_ratios $point [cvg_cell $cell kind] \
                    "$label state $state at $corner"] 1]
            }
            if {$label ne "twin_extracted"} {
                lassign [figures::greatest $ratios] state ratio
                dict set result $label static $corner $ratio
                dict set result $label state $corner $state
            }
        }
    }

    foreach label {twin_schematic twin_extracted} {
        if {![dict exists $chains $label]} {
            error "[file tail $folder]: no $label chain"
        }
    }
    dict for {label chain} $chains {
        if {[dict size $chain] != [llength $inputs]} {
            error "[file tail $folder]: $label lacks an input"
        }
        dict set result $label [dict merge [expr {[dict exists $result $label] ? [dict get $result $label] : {}}] \
            [timing $chain]]
    }
    foreach label {drawn_schematic drawn_extracted} {
        if {[dict exists $result $label] && ![dict exists $result $label ratio]} {
            error "[file tail $folder]: $label sleeps but has no chain"
        }
    }
    return $result
}

# Shift that extraction adds to a figure, from the drawn cells of the same kind
#
# key is the figure's path in the references: ratio, or static and a corner. A
# drawn cell uses its own; an undrawn one takes the greatest of its kind.
proc sizing::shift {cell references key} {
    set own {}
    set kind [cvg_cell $cell kind]
    dict for {name labels} $references {
        if {![dict exists $labels drawn_extracted] || [cvg_cell $name kind] ne $kind} {
            continue
        }
        set value [expr {[dict get $labels drawn_extracted {*}$key] - [dict get $labels drawn_schematic {*}$key]}]
        if {$name eq $cell} {
            return [list $value "measured on the drawn cell"]
        }
        lappend own $name $value
    }
    if {[llength $own] == 0} {
        error "no drawn $kind cell gives an extraction shift for $cell"
    }
    lassign [figures::greatest $own] from value
    return [list $value "taken from $from"]
}

# Transistors of a subcircuit's text: instance name, model and type
proc sizing::transistors {text} {
    set result {}
    foreach entry [transistor_lines $text] {
        if {[dict get $entry type] ne ""} {
            lappend result [dict get $entry name] [dict get $entry model] [dict get $entry type]
        }
    }
    if {[llength $result] == 0} {
        error "no transistors in the netlist"
    }
    return $result
}

# Deck that solves one input state with the cell and its twin asleep
#
# text is the cell's netlist, with its parameter lines where it has any. The deck
# writes each side's output voltage and supply currents, then each transistor's
# channel, junction and GIDL currents as ngspice's BSIM4 gives them.
proc sizing::worst_deck {cell corner text state results} {
    set settings [corners::get $corner]
    set vdd [dict get $settings voltage]
    set twin [cvg_cell $cell twin]
    set twin_text [join [kit_cell $twin 1] \n]
    set lines [list "* $cell worst state $state at $corner"]
    lappend lines {*}[corners::model_lines $corner]
    lappend lines ".option seed=1 gmin=1e-15" ".temp [dict get $settings temperature]"
    lappend lines ".param vdd=$vdd" $text $twin_text
    if {[receiver $cell] ne $twin} {
        lappend lines {*}[kit_cell [receiver $cell] 1]
    }
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines {*}[sleep_circuit $cell $vdd [list dut $cell [cvg_ports $cell] twin $twin [ports $twin_text]]]

    set inputs [cvg_cell $cell inputs]
    if {![regexp {^[01]+$} $state] || [string length $state] != [llength $inputs]} {
        error "$cell: state $state does not fit the inputs $inputs"
    }
    lappend lines ".control" "set num_threads=1" "option numdgt=7"
    foreach input $inputs bit [split $state ""] {
        lappend lines "alter vstate_[string tolower $input] dc = [expr {$bit ? $vdd : 0}]"
    }
    lappend lines "op"
    foreach label {dut twin} body [list $text $twin_text] {
        lappend lines "echo \"pins $label \$&v(${label}_y) \$&i(v${label}_vpwr) \$&i(v${label}_vpb)\
            \$&i(v${label}_vgnd) \$&i(v${label}_vnb)\" >> $results"
        foreach {name model type} [transistors $body] {
            set device "@m.x$label.$name.m$model"
            set values {}
            foreach quantity {id ibd ibs igidl igisl} {
                lappend values "\$&$device\[$quantity\]"
            }
            lappend lines "echo \"device $label $name $type [join $values]\" >> $results"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a worst-state run and split each side's VDD current by where it flows
#
# Returns, for dut and twin, the output voltage, the currents drawn from VPWR
# and VPB and returned through VGND and VNB, and the VDD current split into
# channel (the VPWR pin), junction and GIDL (the pfets' body currents) and other,
# the rest (gate tunnelling and gmin), all in A.
proc sizing::read_worst {path} {
    set result [dict create]
    foreach {number line} [figures::lines $path] {
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            pins {
                if {[llength $words] != 7 || [lindex $words 1] ni {dut twin}
                        || [dict exists $result [lindex $words 1] y]} {
                    error "$where: a pins line needs dut or twin, once, and five values"
                }
                set values {}
                foreach value [lrange $words 2 end] {
                    lappend values [figures::number $value $where]
                }
                lassign $values y vpwr vpb vgnd vnb
                dict set result [lindex $words 1] [dict create y $y vpwr [expr {-$vpwr}] vpb [expr {-$vpb}] \
                    vgnd $vgnd vnb $vnb junction 0.0 gidl 0.0]
            }
            device {
                set label [lindex $words 1]
                if {[llength $words] != 9 || ![dict exists $result $label] || [lindex $words 3] ni {n p}} {
                    error "$where: a device line needs a side with its pins line before, a name, a type and\
                        five currents"
                }
                set values {}
                foreach value [lrange $words 4 end] {
                    lappend values [figures::number $value $where]
                }
                lassign $values id ibd ibs igidl igisl
                if {[lindex $words 3] eq "p"} {
                    dict set result $label junction [expr {[dict get $result $label junction] - $ibd - $ibs}]
                    dict set result $label gidl [expr {[dict get $result $label gidl] + $igidl + $igisl}]
                }
            }
            default {
                error "$where: cannot read \"$line\""
            }
        }
    }
    foreach label {dut twin} {
        if {![dict exists $result $label]} {
            error "[file tail $path]: no pins line for $label"
        }
        set side [dict get $result $label]
        dict set result $label channel [dict get $side vpwr]
        dict set result $label other [expr {[dict get $side vpb] - [dict get $side junction] - [dict get $side gidl]}]
    }
    return $result
}

# Name the kind of current that carries most of the cell's difference from its twin
#
# Totals within 2% of each other count as equal, the resolution of the gmin test.
proc sizing::carrier {worst} {
    set differences [dict create]
    foreach kind {channel junction gidl} {
        dict set differences $kind [expr {[dict get $worst dut $kind] - [dict get $worst twin $kind]}]
    }
    set twin [expr {[dict get $worst twin vpwr] + [dict get $worst twin vpb]}]
    set total [expr {[dict get $worst dut vpwr] + [dict get $worst dut vpb] - $twin}]
    if {abs($total) <= 0.02 * abs($twin)} {
        return "none, within 2%"
    }
    set signed [dict map {kind value} $differences {expr {$total >= 0 ? $value : -$value}}]
    set kind [lindex [figures::greatest $signed] 0]
    set names {channel channel junction junction gidl GIDL}
    return [format "%s, %+.2f pA" [dict get $names $kind] [expr {[dict get $differences $kind] * 1e12}]]
}

# Format a number for the tables
proc sizing::fmt {value {digits 3}} {
    return [format %.${digits}g $value]
}

# Sizes of a point as wn / ws / wp, fingers written as a count times a width
proc sizing::size_text {cell point} {
    set parts {}
    foreach name {wn ws wp} {
        set count [expr {int([dict get $point [finger_name $name]])}]
        lappend parts [expr {$count > 1 ? "$count x [dict get $point $name]" : [dict get $point $name]}]
    }
    set text [join $parts " / "]
    if {[cvg_cell $cell kind] eq "header"} {
        append text ", L [dict get $point l]"
    }
    return $text
}

# Header of the grid tables
proc sizing::grid_header {} {
    return [list "| Point | wn / ws / wp | Sites | tplh (ps) | tphl (ps) | Ratio | Mean (ps) | rail tt | rail ss |\
        static tt | static ss | Sleep pin (fF) | Excursion (V) | Refused for |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
}

# One table row of a grid point
proc sizing::row {cell label point typical slow shifts} {
    set reasons [refusals $cell $point $typical $slow $shifts]
    set size [size_text $cell $point]
    return "| $label | $size | [sites $cell $point] | [format %.1f [dict get $typical tplh_ps]] |\
        [format %.1f [dict get $typical tphl_ps]] | [format %.3f [dict get $typical ratio]] |\
        [format %.1f [dict get $typical mean_ps]] | [fmt [dict get $typical rail_ratio]] |\
        [fmt [dict get $slow rail_ratio]] | [fmt [dict get $typical static_ratio]] |\
        [fmt [dict get $slow static_ratio]] | [format %.2f [dict get $typical sleep_pin_ff]] |\
        [format %.2f [dict get $typical excursion_v]] |\
        [expr {[llength $reasons] ? [join $reasons ", "] : "allowed"}] |"
}

# How far a junction estimate lies from the extraction, over every net
proc sizing::estimate_gap {estimate extracted} {
    set worst 0.0
    set where ""
    foreach net [lsort [dict keys $extracted]] {
        foreach key {a p} name {area perimeter} {
            if {![dict exists $estimate $net $key]} {
                error "the estimate has no diffusion on $net"
            }
            set measured [dict get $extracted $net $key]
            set gap [expr {([dict get $estimate $net $key] - $measured) / $measured}]
            if {abs($gap) > abs($worst) + 1e-12} {
                set worst $gap
                set where "$net's $name"
            }
        }
    }
    if {abs($worst) < 0.005} {
        return "the estimate matches the extraction on every net within 0.5%"
    }
    return [format "the estimate is furthest from the extraction on %s, %+.0f%%" $where [expr {$worst * 100}]]
}

# Summary row of a cell's chosen point, its figures with the extraction shifts
proc sizing::summary_row {cell point typical slow shifts twin_mean missed} {
    set notes {}
    if {$missed} {
        lappend notes "ratio outside the window; the supply row wins"
    }
    if {[cvg_cell $cell kind] eq "header"} {
        lappend notes "supply row not applied (header cell)"
    }
    return "| $cell | [size_text $cell $point] | [sites $cell $point] |\
        [format %.3f [expr {[dict get $typical ratio] + [dict get $shifts ratio]}]] |\
        [format %.1f [dict get $typical mean_ps]] | [format %.1f $twin_mean] |\
        [format %.2f [expr {[dict get $typical mean_ps] / $twin_mean}]] |\
        [format %.3f [expr {[dict get $typical static_ratio] + [dict get $shifts typical]}]] |\
        [format %.3f [expr {[dict get $slow static_ratio] + [dict get $shifts slow]}]] | [join $notes "; "] |"
}

# Rows of the worst-state table for one cell at one corner
proc sizing::worst_rows {cell corner netlist state worst} {
    set rows {}
    set static [figures::ratio [expr {[dict get $worst dut vpwr] + [dict get $worst dut vpb]}] \
        [expr {[dict get $worst twin vpwr] + [dict get $worst twin vpb]}] "VDD current of $cell at $corner"]
    foreach label {dut twin} name [list $cell [cvg_cell $cell twin]] text [list $netlist extracted] {
        set values {}
        foreach key {vpwr vpb vgnd vnb channel junction gidl other} {
            lappend values [format %.3f [expr {[dict get $worst $label $key] * 1e12}]]
        }
        set last [expr {$label eq "dut" ? "[format %.3f $static] | [carrier $worst]" : " | "}]
        set inputs [join [lmap input [cvg_cell $cell inputs] bit [split $state ""] {set input "$input=$bit"}]]
        lappend rows "| $name | $corner | $text | $inputs | [format %.3f [dict get $worst $label y]] |\
            [join $values " | "] | $last |"
    }
    return $rows
}

# Write doc/sizing.md from every session under a folder
#
# The worst input state of each cell is solved once more at each corner, with
# its twin, to split the VDD current by where it flows; those runs go under the
# same folder.
proc sizing::report {path folder} {
    global root
    variable cells
    variable corners
    variable typical
    variable static_limit
    lassign $corners tt ss
    set references [dict create]
    foreach cell $cells {
        dict set references $cell [read_references [file join $folder $cell reference] $cell]
    }

    set lines [list "<!-- Generated by scripts/sizing.tcl (make sizing) from the runs in build/sizing/; do not edit -->"]
    lappend lines "# Sizing study" ""
    lappend lines "Each central cell is sized on its schematic in a FO4 chain of identical cells at\
        $tt, built as in the fo4 bench, and asleep at DC beside its extracted twin at $tt and $ss.\
        The grid steps the finger width and finger count of the data nfets (wn), the sleep device (ws)\
        and the data pfets (wp) and, for header cells, the pull-down's channel length (L). Each finger\
        is its own device, as in the layout, so it keeps the model bin of its own width."
    lappend lines ""
    lappend lines "Every device carries the junctions of the layout that the study plans. The devices sit in\
        diffusion strips, and each side of a channel takes its share of the diffusion it sits on, as\
        Magic extracts the drawn cells: $sizing::end_extent um per um of width at a strip's contacted\
        end, $sizing::contacted_extent um where a contacted diffusion lies between two gates and\
        $sizing::shared_extent um where an uncontacted one joins two series gates. Perimeters include\
        the gate edge. A node between two gates is contacted when it is a port or appears elsewhere in\
        the cell. The strips of each cell are listed in scripts/sizing.tcl, and the drawn cells' nets\
        are compared with their extraction below."
    lappend lines ""
    lappend lines "A point may be chosen when all of these hold:" ""
    lappend lines "- its estimated width is at most twice the twin's sites (one gate column per finger, plus one\
        site);"
    lappend lines "- its ratio plus the shift that extraction adds lies in [lindex $sizing::window 0] to\
        [lindex $sizing::window 1] with $sizing::guard to spare;"
    lappend lines "- its worst rail_ratio over the input states is at most\
        [expr {$sizing::sleep_limit - $sizing::sleep_guard}] at $tt and at $ss;"
    lappend lines "- for a footer cell, its worst static_ratio plus the shift that extraction adds is at most\
        $static_limit at $tt and at $ss;"
    lappend lines "- its sleep device is at most four times the logic device in series with it, the top of\
        the sleep-width sweep's grid."
    lappend lines ""
    lappend lines "Of those, the point with the least FO4 mean delay is chosen. Delays within\
        [expr {round($sizing::tie * 100)}]% of the least count as equal, and among them the narrower cell, then\
        the lower worst static_ratio (footer cells), the lower worst rail_ratio and the narrower sleep device\
        is taken. Where no point of a cell meets the ratio window, the supply row wins: of the points that\
        every other limit allows, the one nearest the window is chosen, and its ratio miss stands in\
        signoff/pending. Header cells are not held to the supply row, because a header cell whose output\
        is driven low has the same output pfet under the same bias as its twin, so it ties the twin at best\
        (fourth design review, finding 1). Their static_ratio is reported."
    lappend lines ""
    lappend lines "Each shift is measured on a drawn cell as its extracted figure less that of its CDL with the\
        junction estimate, and is applied with its sign. A cell not yet drawn takes the greatest shift of a\
        drawn cell of its kind. The sizes are given as wn / ws / wp in um. static_ratio is the worst VDD\
        current ratio over the states, here without the shift. The sleep pin's capacitance is its charge\
        over one edge with the cell awake. The excursion is the receiver's move toward the wrong rail when\
        the cell wakes with its output floating at the wrong level, with the sleep net driven by an inv_1\
        and the receiver loaded by an inv_1. mean_ratio is left to the sleep bench."
    lappend lines ""

    set summary {}
    set sections {}
    set worst_rows {}
    foreach cell $cells {
        set points [points $cell]
        set vdd_tt [dict get [corners::get $tt] voltage]
        set vdd_ss [dict get [corners::get $ss] voltage]
        set fast {}
        foreach record [read_session [file join $folder $cell $tt] $cell 1] {
            lappend fast [evaluate $cell $record $vdd_tt 1]
        }
        set slow {}
        foreach record [read_session [file join $folder $cell $ss] $cell 0] {
            lappend slow [evaluate $cell $record $vdd_ss 0]
        }
        if {[llength $fast] != [llength $points] || [llength $slow] != [llength $points]} {
            error "$cell: runs hold [llength $fast] and [llength $slow] of [llength $points] points"
        }
        lassign [shift $cell $references ratio] ratio_shift ratio_source
        lassign [shift $cell $references [list static $tt]] typical_shift typical_source
        lassign [shift $cell $references [list static $ss]] slow_shift slow_source
        set shifts [dict create ratio $ratio_shift typical $typical_shift slow $slow_shift]
        set twin_mean [dict get $references $cell twin_schematic mean_ps]
        set chosen [choose $cell $points $fast $slow $shifts]

        lappend sections "## $cell" ""
        lappend sections "Grid: [llength $points] points. Extraction shifts: [format %+.3f $ratio_shift] on the\
            ratio ($ratio_source), [format %+.3f $typical_shift] on static_ratio at $tt ($typical_source) and\
            [format %+.3f $slow_shift] at $ss ($slow_source)."
        lappend sections ""
        lappend sections {*}[grid_header]
        if {$chosen < 0} {
            error "$cell: no point of the grid meets the limits other than the ratio window"
        }
        set point [lindex $points $chosen]
        set figures [lindex $fast $chosen]
        set low [lindex $slow $chosen]
        set missed [llength [refusals $cell $point $figures $low $shifts]]
        lappend sections [row $cell [expr {$missed ? "chosen, nearest the window" : "chosen"}] $point \
            $figures $low $shifts]
        foreach index [neighbours $cell $points $chosen] {
            lappend sections [row $cell neighbour [lindex $points $index] [lindex $fast $index] \
                [lindex $slow $index] $shifts]
        }
        lappend summary [summary_row $cell $point $figures $low $shifts $twin_mean $missed]
        lappend sections ""

        # Show what holds the faster points back
        set faster {}
        set index 0
        foreach candidate $points candidate_fast $fast candidate_slow $slow {
            set reasons [refusals $cell $candidate $candidate_fast $candidate_slow $shifts]
            if {[llength $reasons] && [dict get $candidate_fast mean_ps] < [dict get $figures mean_ps]} {
                lappend faster [list [dict get $candidate_fast mean_ps] $index]
            }
            incr index
        }
        if {[llength $faster]} {
            lappend sections "[llength $faster] grid points are faster than the chosen one. The three fastest are\
                refused as follows." ""
            lappend sections {*}[grid_header]
            foreach entry [lrange [lsort -real -index 0 $faster] 0 2] {
                set index [lindex $entry 1]
                lappend sections [row $cell faster [lindex $points $index] [lindex $fast $index] \
                    [lindex $slow $index] $shifts]
            }
            lappend sections ""
        }

        lappend sections "References, each in a FO4 chain at $tt and, where it sleeps beside the extracted\
            twin, with its worst static_ratio:" ""
        lappend sections "| Netlist | tplh (ps) | tphl (ps) | Ratio | Mean (ps) | static tt | static ss |" \
            "|---|---|---|---|---|---|---|"
        foreach label {drawn_schematic drawn_extracted twin_schematic twin_extracted} \
                text {"drawn cell, CDL with the junction estimate" "drawn cell, extracted"
                      "[cvg_cell $cell twin], kit SPICE" "[cvg_cell $cell twin], extracted"} {
            if {![dict exists $references $cell $label]} {
                continue
            }
            set reference [dict get $references $cell $label]
            set statics {}
            foreach corner [list $tt $ss] {
                lappend statics [expr {[dict exists $reference static $corner]
                    ? [format %.3f [dict get $reference static $corner]] : ""}]
            }
            lappend sections "| [subst $text] | [format %.1f [dict get $reference tplh_ps]] |\
                [format %.1f [dict get $reference tphl_ps]] | [format %.3f [dict get $reference ratio]] |\
                [format %.1f [dict get $reference mean_ps]] | [join $statics " | "] |"
        }
        lappend sections ""

        # Compare the drawn cell's junction estimate with its extraction, net by net
        set drawn [dict exists $references $cell drawn_extracted]
        if {$drawn} {
            set schematic [figures::text [file join $root cells $cell $cell.cdl]]
            set drawn_point [drawn_point $schematic $cell]
            set estimate [diffusions [with_junctions $schematic $cell]]
            set extracted_path [file join $root build extracted $cell.spice]
            set extracted_text [join [figures::subcircuit [figures::text $extracted_path] $cell $extracted_path] \n]
            set extracted [diffusions $extracted_text]
            lappend sections "The drawn cell is [size_text $cell $drawn_point][expr {$drawn_point eq $point ?\
                ", the chosen point" : ", not the chosen point"}]. Its diffusion, net by net, where\
                [estimate_gap $estimate $extracted]:" ""
            lappend sections "| Net | Area, estimate (um2) | Area, extracted (um2) | Perimeter, estimate (um) |\
                Perimeter, extracted (um) |" "|---|---|---|---|---|"
            foreach net [lsort [dict keys $extracted]] {
                lappend sections "| $net | [format %.4f [dict get $estimate $net a]] |\
                    [format %.4f [dict get $extracted $net a]] | [format %.3f [dict get $estimate $net p]] |\
                    [format %.3f [dict get $extracted $net p]] |"
            }
            lappend sections ""
        }

        # Split the worst state's current, on the drawn cell or the chosen point
        foreach corner [list $tt $ss] evaluation [list $figures $low] {
            if {$drawn} {
                set netlist_text $extracted_text
                set state [dict get $references $cell drawn_extracted state $corner]
                set netlist "drawn, extracted"
            } else {
                set netlist_text [join [list ".param wn=[dict get $point wn] wp=[dict get $point wp]\
                    ws=[dict get $point ws] l=[dict get $point l] wl=0.15" \
                    {*}[schematic $cell [dict filter $point key fn fp fs]]] \n]
                set state [dict get $evaluation static_state]
                set netlist "chosen point, estimate"
            }
            set run [file join $folder $cell worst $corner]
            run [worst_deck $cell $corner $netlist_text $state worst.txt] $run
            lappend worst_rows {*}[worst_rows $cell $corner $netlist $state \
                [read_worst [file join $run worst.txt]]]
        }
    }

    lappend lines "| Cell | wn / ws / wp (um) | Sites | Ratio with extraction | Mean (ps) | Twin (ps) | Over twin |\
        static tt | static ss | Note |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    lappend lines {*}$summary ""
    lappend lines "Mean and Twin are the FO4 mean delays of the chosen point and of the twin's kit SPICE at $tt.\
        static_ratio here includes the extraction shift."
    lappend lines ""
    lappend lines "## Worst states asleep" ""
    lappend lines "Each cell's worst input state for static_ratio, solved once more beside its extracted twin.\
        A drawn cell is its extraction, a cell not yet drawn the chosen point with the junction estimate.\
        Currents are in pA: VPWR and VPB as drawn from the supply, VGND and VNB as returned. The VDD current\
        (VPWR and VPB) is split into channel current (the VPWR pin), junction and GIDL current (the\
        pfets' body currents into VPB, from ngspice's BSIM4 device values) and other, the rest of VPB\
        (gate tunnelling and gmin). The last column names the kind that carries most of the difference\
        from the twin, with that difference."
    lappend lines ""
    lappend lines "| Cell | Corner | Netlist | Inputs | Y (V) | VPWR | VPB | VGND | VNB | Channel | Junction |\
        GIDL | Other | static_ratio | Most of the difference |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    lappend lines {*}$worst_rows ""
    lappend lines {*}$sections
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "sizing: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/sizing.tcl grid CELL CORNER FOLDER | references CELL FOLDER | report OUT FOLDER"
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set known {grid 3 references 2 report 2}
    if {![dict exists $known $command] || [llength $arguments] != [dict get $known $command]} {
        puts stderr $usage
        exit 2
    }
    set procedure [dict get {grid session references references report report} $command]
    if {[catch {sizing::$procedure {*}$arguments} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
