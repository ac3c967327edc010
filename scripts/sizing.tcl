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

    # Junction estimate per um of width: contacted and shared diffusion length
    variable contacted 0.26
    variable shared 0.105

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

    # Devices of each cell: drain gate source bulk, width and length parameters,
    # and whether each side of the channel has a contact (c) or is shared (s)
    variable devices {
        cvg_inv_f_1 {
            mp {y a vpwr vpb} p wp wl c c
            mn {y a foot vnb} n wn l c s
            ms {foot s vgnd vnb} n ws wl s c
        }
        cvg_nand2_f_1 {
            mpa {y a vpwr vpb} p wp wl c c
            mpb {y b vpwr vpb} p wp wl c c
            mna {y a stack vnb} n wn l c s
            mnb {stack b foot vnb} n wn l s s
            ms {foot s vgnd vnb} n ws wl s c
        }
        cvg_a21oi_f_1 {
            mpa1 {up a1 vpwr vpb} p wp wl c c
            mpa2 {up a2 vpwr vpb} p wp wl c c
            mpb1 {y b1 up vpb} p wp wl c c
            mna1 {y a1 mid vnb} n wn l c s
            mna2 {mid a2 foot vnb} n wn l s c
            mnb1 {y b1 foot vnb} n wn l c c
            ms {foot s vgnd vnb} n ws wl c c
        }
        cvg_nor2_h_1 {
            ms {head s_b vpwr vpb} p ws wl c s
            mpa {stack a head vpb} p wp wl s s
            mpb {y b stack vpb} p wp wl c s
            mna {y a vgnd vnb} n wn l c c
            mnb {y b vgnd vnb} n wn l c c
        }
        cvg_o21ai_h_1 {
            ms {head s_b vpwr vpb} p ws wl c c
            mpa1 {mid a1 head vpb} p wp wl c s
            mpa2 {y a2 mid vpb} p wp wl s c
            mpb1 {y b1 head vpb} p wp wl c c
            mna1 {low a1 vgnd vnb} n wn l c c
            mna2 {low a2 vgnd vnb} n wn l c c
            mnb1 {y b1 low vnb} n wn l c c
        }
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
    foreach {name nodes type width_name length_name drain source} [dict get $devices $cell] {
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

# Write the cell's schematic with its finger widths as parameters
proc sizing::schematic {cell arrangement} {
    variable devices
    variable contacted
    variable shared
    set ports [string tolower [cvg_ports $cell]]
    set lines [list ".subckt $cell $ports"]
    foreach {name nodes type width_name length_name drain source} [dict get $devices $cell] {
        set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
        set length [expr {$length_name eq "l" ? "{l}" : "0.15"}]
        set junctions {}
        foreach side {d s} kind [list $drain $source] {
            set extent [expr {$kind eq "c" ? $contacted : $shared}]
            set perimeter [expr {$kind eq "c" ? "2*($width_name+$extent)" : "$width_name+2*$extent"}]
            lappend junctions "a$side={$extent*$width_name}" "p$side={$perimeter}"
        }
        for {set finger 1} {$finger <= [dict get $arrangement [finger_name $width_name]]} {incr finger} {
            lappend lines "x${name}_$finger [join $nodes] $model w={$width_name} l=$length [join $junctions]"
        }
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

# Deck of one cell at one corner, stepping every grid point
#
# The transient (FO4 chains, sleep pin charge, wake-up) runs only where timing is
# judged; the sleep states are solved at DC at every corner.
proc sizing::grid_deck {cell corner points results transient} {
    set settings [corners::get $corner]
    set vdd [dict get $settings voltage]
    set kind [cvg_cell $cell kind]
    set sleep [cvg_cell $cell sleep]
    set inputs [cvg_cell $cell inputs]
    set twin [cvg_cell $cell twin]
    set receiver [receiver $cell]
    set asleep [expr {$kind eq "footer" ? 0 : $vdd}]
    set awake [expr {$kind eq "footer" ? $vdd : 0}]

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
    lappend lines {*}[kit_cell $twin 1]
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
    foreach side {dut twin} {
        lappend lines "v${side}_vpwr ${side}_vpwr 0 {vdd}" "v${side}_vpb ${side}_vpb 0 {vdd}"
        lappend lines "v${side}_vgnd ${side}_vgnd 0 0" "v${side}_vnb ${side}_vnb 0 0"
    }
    lappend lines "vrest rest 0 $asleep"
    set pins [dict create VGND dut_vgnd VNB dut_vnb VPB dut_vpb VPWR dut_vpwr \
        [cvg_cell $cell output] dut_y $sleep rest]
    set twin_pins [dict create VGND twin_vgnd VNB twin_vnb VPB twin_vpb VPWR twin_vpwr \
        [cvg_cell $cell output] twin_y]
    foreach input $inputs {
        set node state_[string tolower $input]
        dict set pins $input $node
        dict set twin_pins $input $node
        lappend lines "vstate_[string tolower $input] $node 0 dc 0"
    }
    lappend lines [chain::place xdut [cvg_ports $cell] $pins $cell]
    set twin_text [kit_cell $twin 1]
    lappend lines [chain::place xtwin [ports [join $twin_text \n]] $twin_pins $twin]
    lappend lines "xdut_receiver dut_y rest 0 0 vdd vdd dut_r $receiver"
    lappend lines "xtwin_receiver twin_y rest 0 0 vdd vdd twin_r $receiver"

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
        set states [expr {1 << [llength $inputs]}]
        for {set state 0} {$state < $states} {incr state} {
            set bits {}
            set index 0
            foreach input $inputs {
                set bit [expr {($state >> ([llength $inputs] - 1 - $index)) & 1}]
                lappend bits $bit
                lappend lines "alter vstate_[string tolower $input] dc = [expr {$bit ? $vdd : 0}]"
                incr index
            }
            lappend lines "op"
            lappend lines "echo \"dc [join $bits {}] \$&i(vdut_vpwr) \$&i(vdut_vpb) \$&i(vdut_vgnd)\
                \$&i(vdut_vnb) \$&i(vtwin_vpwr) \$&i(vtwin_vpb) \$&i(vtwin_vgnd) \$&i(vtwin_vnb)\" >> $results"
            lappend lines "destroy"
        }
        foreach input $inputs {
            lappend lines "alter vstate_[string tolower $input] dc = 0"
        }
        lappend lines "destroy all"
        incr number
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Deck of the references at one corner: the twin's SPICE and extraction and,
# for a drawn cell, its schematic and extraction, each in its own FO4 chain
proc sizing::reference_deck {cell corner drawn results} {
    global root
    set settings [corners::get $corner]
    set twin [cvg_cell $cell twin]
    set lines [list "* $cell sizing references at $corner"]
    lappend lines {*}[corners::model_lines $corner]
    lappend lines ".option seed=1 gmin=1e-15" ".temp [dict get $settings temperature]"
    lappend lines ".param vdd=[dict get $settings voltage]"
    lappend lines "vdd vdd 0 {vdd}" "vin in 0 pulse(0 {vdd} 0.5n 100p 100p 2.9n 20n)"

    set variants [list twin_schematic $twin 0 twin_extracted $twin 1]
    if {$drawn} {
        lappend variants drawn_schematic $cell 0 drawn_extracted $cell 1
    }
    set measures {}
    foreach {label name extracted} $variants {
        if {$name eq $cell} {
            set path [file join $root [expr {$extracted ? "build/extracted/$cell.spice" : "cells/$cell/$cell.cdl"}]]
            if {![file readable $path]} {
                error "$path is missing; run make first"
            }
            set text [join [figures::subcircuit [figures::text $path] $cell $path] \n]
            if {!$extracted} {
                set text [with_junctions $text]
            }
        } else {
            set text [join [kit_cell $name $extracted] \n]
        }

        # Rename each variant, so that a schematic and an extraction of one cell
        # can sit in the same deck
        set renamed ${label}_$name
        regsub -all -line -nocase "^(\\.subckt|\\.ends)\\s+$name\\M" $text "\\1 $renamed" text
        lappend lines $text
        lappend lines {*}[chain::stages $cell $label $renamed [ports $text] vdd in]
        lappend measures {*}[chain_measures $cell $label $label $results]
    }

    lappend lines ".control" "set num_threads=1" "option numdgt=7" "tran 5p 8n 0 10p"
    lappend lines "let half = 0.5*v(vdd)\[0\]"
    lappend lines {*}$measures
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Run one ngspice session in its folder, failing on any error it reports
proc sizing::run {deck folder} {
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

# Give a hand-written schematic the grid's junction estimate
#
# A net joined to the channel of only two devices and to no port is taken as
# shared diffusion; every other side has a contact.
proc sizing::with_junctions {text} {
    variable contacted
    variable shared
    set ports [ports $text]
    set count [dict create]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+} $line -> drain source]} {
            foreach net [list $drain $source] {
                dict incr count [string toupper $net]
            }
        }
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+.*\mw=([0-9.]+)} $line -> drain source width]} {
            if {[regexp -nocase {\mad=} $line]} {
                error "schematic device already has junctions: $line"
            }
            foreach side {d s} net [list $drain $source] {
                set net [string toupper $net]
                set kind [expr {$net ni $ports && [dict get $count $net] == 2 ? "s" : "c"}]
                set extent [expr {$kind eq "c" ? $contacted : $shared}]
                set perimeter [expr {$kind eq "c" ? 2 * ($width + $extent) : $width + 2 * $extent}]
                append line [format " a%s=%.6g p%s=%.6g" $side [expr {$extent * $width}] $side $perimeter]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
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
# shift is the ratio that extraction adds, measured on a drawn cell.
proc sizing::refusals {cell point typical slow shift} {
    variable window
    variable guard
    variable sleep_limit
    variable sleep_guard
    set reasons {}
    set sites [sites $cell $point]
    set cap [expr {2 * [cvg_cell $cell twin_sites]}]
    if {$sites > $cap} {
        lappend reasons "$sites sites"
    }
    set ratio [expr {[dict get $typical ratio] + $shift}]
    lassign $window low high
    if {$ratio < $low + $guard || $ratio > $high - $guard} {
        lappend reasons [format "ratio %.3f with extraction" $ratio]
    }
    foreach corner {typical slow} figures [list $typical $slow] {
        set rail [dict get $figures rail_ratio]
        if {$rail > $sleep_limit - $sleep_guard} {
            lappend reasons [format "rail_ratio %.3f at %s" $rail $corner]
        }
    }
    set logic [total $point [expr {[cvg_cell $cell kind] eq "footer" ? "wn" : "wp"}]]
    if {[total $point ws] > 4 * $logic + 1e-9} {
        lappend reasons "sleep device over four times the logic device"
    }
    return $reasons
}

# Index of the allowed point with the least FO4 mean delay
#
# Delays within the tie band of the least count as equal, since the schematic
# estimate is no closer than that to the extracted cell. Among those the
# narrower cell wins, then the lower worst rail_ratio, then the narrower sleep
# device. Returns -1 when no point is allowed.
proc sizing::choose {cell points typical slow shift} {
    variable tie
    set allowed {}
    set index 0
    foreach point $points figures $typical low $slow {
        if {[llength [refusals $cell $point $figures $low $shift]] == 0} {
            lappend allowed $index [dict get $figures mean_ps]
        }
        incr index
    }
    if {[llength $allowed] == 0} {
        return -1
    }
    set least [lindex [lsort -real -stride 2 -index 1 $allowed] 1]
    set best -1
    foreach {index mean} $allowed {
        if {$mean > $least * (1.0 + $tie)} {
            continue
        }
        set point [lindex $points $index]
        set rail [expr {max([dict get [lindex $typical $index] rail_ratio], \
            [dict get [lindex $slow $index] rail_ratio])}]
        set key [list [sites $cell $point] $rail [total $point ws] $mean]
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

# Run the FO4 chains of the twin and, for a drawn cell, of its schematic and extraction
proc sizing::references {cell folder} {
    global root
    variable typical
    file delete -force $folder
    file mkdir $folder
    set drawn [file exists [file join $root cells $cell $cell.mag]]
    puts "sizing: $cell references[expr {$drawn ? " with the drawn cell" : ""}]"
    run [reference_deck $cell $typical $drawn results.txt] $folder
    read_references [file join $folder results.txt] $cell
    puts "sizing: $cell references done"
}

# Read the reference chains: label, input, rise, fall
proc sizing::read_references {path cell} {
    set inputs [cvg_cell $cell inputs]
    set result [dict create]
    foreach {number line} [figures::lines $path] {
        set where "[file tail $path] line $number"
        if {[llength $line] != 4} {
            error "$where: expected a label, an input and two delays"
        }
        lassign $line label input rise fall
        if {$label ni {twin_schematic twin_extracted drawn_schematic drawn_extracted}
                || $input ni $inputs || [dict exists $result $label $input]} {
            error "$where: unknown or repeated $label $input"
        }
        foreach edge {rise fall} value [list $rise $fall] {
            set delay [figures::number $value $where]
            if {$delay <= 0} {
                error "$where: delay $value is not positive"
            }
            dict set result $label $input $edge $delay
        }
    }
    foreach label {twin_schematic twin_extracted} {
        if {![dict exists $result $label]} {
            error "[file tail $path]: no $label chain"
        }
    }
    dict for {label chain} $result {
        if {[dict size $chain] != [llength $inputs]} {
            error "[file tail $path]: $label lacks an input"
        }
        dict set result $label [timing $chain]
    }
    return $result
}

# Ratio that extraction adds, from the drawn cells of the same kind
#
# A drawn cell uses its own; an undrawn one takes the greatest of its kind.
proc sizing::shift {cell references} {
    set own {}
    set kind [cvg_cell $cell kind]
    dict for {name labels} $references {
        if {![dict exists $labels drawn_extracted] || [cvg_cell $name kind] ne $kind} {
            continue
        }
        set value [expr {[dict get $labels drawn_extracted ratio] - [dict get $labels drawn_schematic ratio]}]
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

# Format a number for the tables
proc sizing::fmt {value {digits 3}} {
    return [format %.${digits}g $value]
}

# Sizes of a point as wn / ws / wp, fingers written as a count times a width
proc sizing::size_text {cell point} {
    set parts {}
    foreach name {wn ws wp} {
        set count [dict get $point [finger_name $name]]
        set count [expr {int($count)}]
    lappend parts [expr {$count > 1 ? "$count x [dict get $point $name]" : [dict get $point $name]}]
    }
    set text [join $parts " / "]
    if {[cvg_cell $cell kind] eq "header"} {
        append text ", L [dict get $point l]"
    }
    return $text
}

# One table row of a grid point
proc sizing::row {cell label point typical slow shift} {
    set reasons [refusals $cell $point $typical $slow $shift]
    set size [size_text $cell $point]
    return "| $label | $size | [sites $cell $point] | [format %.1f [dict get $typical tplh_ps]] |\
        [format %.1f [dict get $typical tphl_ps]] | [format %.3f [dict get $typical ratio]] |\
        [format %.1f [dict get $typical mean_ps]] | [fmt [dict get $typical rail_ratio]] |\
        [fmt [dict get $slow rail_ratio]] | [fmt [dict get $typical static_ratio]] |\
        [fmt [dict get $slow static_ratio]] | [format %.2f [dict get $typical sleep_pin_ff]] |\
        [format %.2f [dict get $typical excursion_v]] |\
        [expr {[llength $reasons] ? [join $reasons ", "] : "allowed"}] |"
}

# Write doc/sizing.md from every session under a folder
proc sizing::report {path folder} {
    variable cells
    variable corners
    variable typical
    lassign $corners tt ss
    set references [dict create]
    foreach cell $cells {
        dict set references $cell [read_references [file join $folder $cell reference results.txt] $cell]
    }

    set lines [list "<!-- Generated by scripts/sizing.tcl (make sizing) from the runs in build/sizing/; do not edit -->"]
    lappend lines "# Sizing study" ""
    lappend lines "Each central cell is sized on its schematic in a FO4 chain of identical cells at\
        $tt, built as in the fo4 bench. The grid steps the finger width and finger count of the data\
        nfets (wn), the sleep device (ws) and the data pfets (wp) and, for header cells, the\
        pull-down's channel length (L). Each finger is its own device, as in the layout, so it keeps\
        the model bin of its own width. Every device carries a junction estimate ($sizing::contacted um of diffusion per um of width where the\
        side has a contact, $sizing::shared um where it is shared with a series device), because\
        the kit twin beside it is the one extracted by `signoff extract`."
    lappend lines ""
    lappend lines "A point may be chosen when all of these hold:" ""
    lappend lines "- its estimated width is at most twice the twin's sites (one gate column per finger, plus one\
        site);"
    lappend lines "- its ratio plus the shift that extraction adds lies in [lindex $sizing::window 0] to\
        [lindex $sizing::window 1] with $sizing::guard to spare;"
    lappend lines "- its worst rail_ratio over the input states, asleep at DC beside the extracted twin, is at\
        most [expr {$sizing::sleep_limit - $sizing::sleep_guard}] at $tt and at $ss;"
    lappend lines "- its sleep device is at most four times the logic device in series with it, the top of\
        the sleep-width sweep's grid."
    lappend lines ""
    lappend lines "Of those, the point with the least FO4 mean delay is chosen. Delays within\
        [expr {round($sizing::tie * 100)}]% of the least count as equal, and among them the narrower cell, then the\
        lower worst rail_ratio and then the narrower sleep device is taken. The sizes are given as\
        wn / ws / wp in um. The sleep pin's capacitance is its charge over one edge with the cell awake.\
        The excursion is the receiver's move toward the wrong rail when the cell wakes with its output\
        floating at the wrong level, with the sleep net driven by an inv_1 and the receiver loaded by\
        an inv_1. static_ratio is the worst VDD current ratio over the states. mean_ratio is left to\
        the sleep bench, where it stays below 0.03 for every drawn cell."
    lappend lines ""

    set summary {}
    set sections {}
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
        lassign [shift $cell $references] shift shift_source
        set twin_mean [dict get $references $cell twin_schematic mean_ps]
        set chosen [choose $cell $points $fast $slow $shift]

        lappend sections "## $cell" ""
        lappend sections "Grid: [llength $points] points. Extraction shift of the ratio:\
            [format %+.3f $shift] ($shift_source)."
        lappend sections ""
        set header "| Point | wn / ws / wp | Sites | tplh (ps) | tphl (ps) | Ratio | Mean (ps) | rail tt | rail ss |\
            static tt | static ss | Sleep pin (fF) | Excursion (V) | Refused for |"
        lappend sections $header "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        if {$chosen >= 0} {
            set point [lindex $points $chosen]
            lappend sections [row $cell chosen $point [lindex $fast $chosen] [lindex $slow $chosen] $shift]
            foreach index [neighbours $cell $points $chosen] {
                lappend sections [row $cell neighbour [lindex $points $index] [lindex $fast $index] \
                    [lindex $slow $index] $shift]
            }
            set figures [lindex $fast $chosen]
            lappend summary "| $cell | [size_text $cell $point] | [sites $cell $point] |\
                [format %.3f [dict get $figures ratio]] | [format %.1f [dict get $figures mean_ps]] |\
                [format %.1f $twin_mean] | [format %.2f [expr {[dict get $figures mean_ps] / $twin_mean}]] |"
        } else {
            # Report the point nearest the window within the width cap
            set nearest -1
            set index 0
            foreach point $points figures $fast {
                if {[sites $cell $point] <= 2 * [cvg_cell $cell twin_sites]} {
                    set distance [expr {abs([dict get $figures ratio] + $shift - 1.0)}]
                    if {$nearest < 0 || $distance < $nearest_distance} {
                        set nearest $index
                        set nearest_distance $distance
                    }
                }
                incr index
            }
            lappend sections [row $cell nearest [lindex $points $nearest] [lindex $fast $nearest] \
                [lindex $slow $nearest] $shift]
            lappend summary "| $cell | none | | [format %.3f [dict get [lindex $fast $nearest] ratio]] (nearest) | | [format %.1f $twin_mean] | |"
        }
        lappend sections ""

        # Show what holds the faster points back
        set faster {}
        set index 0
        foreach point $points figures $fast low $slow {
            set reasons [refusals $cell $point $figures $low $shift]
            if {[llength $reasons] && ($chosen < 0
                    || [dict get $figures mean_ps] < [dict get [lindex $fast $chosen] mean_ps])} {
                lappend faster [list [dict get $figures mean_ps] $index $reasons]
            }
            incr index
        }
        if {[llength $faster]} {
            lappend sections "[llength $faster] grid points are faster than the chosen one. The three fastest are\
                refused as follows." ""
            lappend sections $header "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
            foreach entry [lrange [lsort -real -index 0 $faster] 0 2] {
                set index [lindex $entry 1]
                lappend sections [row $cell faster [lindex $points $index] [lindex $fast $index] \
                    [lindex $slow $index] $shift]
            }
            lappend sections ""
        }
        lappend sections "FO4 chains of the references at $tt:" ""
        lappend sections "| Netlist | tplh (ps) | tphl (ps) | Ratio | Mean (ps) |" "|---|---|---|---|---|"
        foreach label {drawn_schematic drawn_extracted twin_schematic twin_extracted} \
                text {"drawn cell, CDL with the junction estimate" "drawn cell, extracted"
                      "[cvg_cell $cell twin], kit SPICE" "[cvg_cell $cell twin], extracted"} {
            if {![dict exists $references $cell $label]} {
                continue
            }
            set figures [dict get $references $cell $label]
            lappend sections "| [subst $text] | [format %.1f [dict get $figures tplh_ps]] |\
                [format %.1f [dict get $figures tphl_ps]] | [format %.3f [dict get $figures ratio]] |\
                [format %.1f [dict get $figures mean_ps]] |"
        }
        lappend sections ""
    }

    lappend lines "| Cell | wn / ws / wp (um) | Sites | Ratio | Mean (ps) | Twin (ps) | Over twin |"
    lappend lines "|---|---|---|---|---|---|---|"
    lappend lines {*}$summary ""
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
