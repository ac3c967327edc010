# Sleep-width sweep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root benches figures.tcl]
source [file join $root benches sleep.tcl]
source [file join $root benches vectors.tcl]
source [file join $root benches chain.tcl]

namespace eval sweep {
    variable points 8
    variable least_um 0.42
    variable span 4.0
    variable delay_margin 0.10
    variable receivers {footer sky130_fd_sc_hd__nand2_1 header sky130_fd_sc_hd__nor2_1}
    variable driver sky130_fd_sc_hd__inv_1
    variable models {footer nfet header pfet}
    variable rails {footer VGND header VPWR}
    variable sizes {w l ad as pd ps}
}

# Evaluate a cell's Liberty function for one input state
proc sweep::logic {function values} {
    set text $function
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $text $value text
    }
    if {![regexp {^[01!&|^() ]+$} $text]} {
        error "cannot evaluate \"$function\" with {$values}"
    }
    return [expr [string map {& && | ||} $text]]
}

# Give the side-input levels of a timed input from the cell table, and whether the
# output moves against the input under them
proc sweep::sensitizing {cell input} {
    set function [cvg_cell $cell function]
    set values [dict get [cvg_cell $cell sides] $input]
    set low [logic $function [dict merge $values [list $input 0]]]
    set high [logic $function [dict merge $values [list $input 1]]]
    if {$low == $high} {
        error "$cell: the side levels {$values} hold the output still against $input"
    }
    return [list $values [expr {$high == 0}]]
}

# Read the ports and devices of one subcircuit
#
# Returns a dict with ports, lines (the subcircuit with continuations joined) and
# devices, each a dict of its line index, name, nodes, model and sizes.
proc sweep::parse {text cell} {
    set joined [regsub -all {\n\+} $text " "]
    set lines [figures::subcircuit $joined $cell "the netlist of $cell"]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    set devices [figures::parse_devices $lines $cell]
    if {[llength $devices] == 0} {
        error "$cell has no devices"
    }
    return [dict create ports $ports lines $lines devices $devices]
}

# Return the devices whose gate is the sleep pin
proc sweep::sleep_devices {devices pin} {
    set found {}
    foreach device $devices {
        if {[string equal -nocase [dict get $device gate] $pin]} {
            lappend found $device
        }
    }
    if {[llength $found] == 0} {
        error "no device has its gate on the sleep pin $pin"
    }
    return $found
}

# Return the virtual rail that the sleep device joins to the real one
proc sweep::virtual_rail {sleep_devices rail family} {
    set virtual ""
    foreach device $sleep_devices {
        set name [dict get $device name]
        if {[string first $family [dict get $device model]] < 0} {
            error "sleep device $name is [dict get $device model], no $family"
        }
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {[string equal -nocase $drain $rail]} {
            set other $source
        } elseif {[string equal -nocase $source $rail]} {
            set other $drain
        } else {
            error "sleep device $name does not touch $rail"
        }
        if {$virtual eq ""} {
            set virtual $other
        } elseif {![string equal -nocase $virtual $other]} {
            error "sleep devices join $rail to both $virtual and $other"
        }
    }
    return $virtual
}

# Read a device size, which must be a plain number
proc sweep::size {device key} {
    set sizes [dict get $device sizes]
    if {![dict exists $sizes $key]} {
        error "device [dict get $device name] has no $key; the sweep needs an extracted netlist"
    }
    return [figures::number [dict get $sizes $key] "$key of device [dict get $device name]"]
}

# Give the width of the widest logic device on the virtual rail, fingers summed
proc sweep::logic_width {devices pin virtual family} {
    set widths [dict create]
    foreach device $devices {
        if {[string equal -nocase [dict get $device gate] $pin]
                || [string first $family [dict get $device model]] < 0} {
            continue
        }
        if {![string equal -nocase [dict get $device drain] $virtual]
                && ![string equal -nocase [dict get $device source] $virtual]} {
            continue
        }
        set gate [dict get $device gate]
        set sum [expr {[dict exists $widths $gate] ? [dict get $widths $gate] : 0.0}]
        dict set widths $gate [expr {$sum + [size $device w]}]
    }
    if {[dict size $widths] == 0} {
        error "no $family in series with the sleep device on $virtual"
    }
    return [lindex [figures::greatest $widths] 1]
}

# Merge the sleep fingers into one device, its drain on the virtual rail
proc sweep::merge {sleep_devices virtual} {
    variable sizes
    set first [lindex $sleep_devices 0]
    set merged [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 \
        l [size $first l] model [dict get $first model] body [dict get $first body] \
        name [dict get $first name]]
    foreach device $sleep_devices {
        set name [dict get $device name]
        foreach key [dict keys [dict get $device sizes]] {
            if {$key ni $sizes} {
                error "sleep device $name has $key, which the sweep cannot scale"
            }
        }
        foreach key {model body} {
            if {![string equal -nocase [dict get $device $key] [dict get $merged $key]]} {
                error "sleep device $name differs from [dict get $merged name] in $key"
            }
        }
        if {[size $device l] != [dict get $merged l]} {
            error "sleep device $name differs from [dict get $merged name] in l"
        }
        # Take each finger's drain and source sides as drawn
        if {[string equal -nocase [dict get $device drain] $virtual]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {to from} [concat w w $sides] {
            dict set merged $to [expr {[dict get $merged $to] + [size $device $from]}]
        }
    }
    return $merged
}

# Write the cell's subcircuit with one sleep device scaled by sweep_width
proc sweep::rewrite {parsed sleep_devices merged virtual pin rail} {
    set skip {}
    foreach device $sleep_devices {
        lappend skip [dict get $device index]
    }
    set width [dict get $merged w]
    set scaled {}
    foreach key {ad pd as ps} {
        lappend scaled "$key=\{[format %.6g [expr {[dict get $merged $key] / $width}]]*sweep_width\}"
    }
    set line [join [list [dict get $merged name] $virtual $pin $rail [dict get $merged body] \
        [dict get $merged model] {*}$scaled "w=\{sweep_width\}" \
        "l=[format %.6g [dict get $merged l]]"]]

    set lines {}
    set index 0
    foreach text [dict get $parsed lines] {
        if {$index == [lindex $skip 0]} {
            lappend lines $line
        } elseif {$index ni $skip} {
            lappend lines $text
        }
        incr index
    }
    return [join $lines \n]\n
}

# Space the sleep widths geometrically between the two ends
proc sweep::grid {least greatest count} {
    if {$count < 2 || $least <= 0 || $greatest <= $least} {
        error "no grid of $count widths from $least um to $greatest um"
    }
    set ratio [expr {double($greatest) / $least}]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend widths [format %.4f [expr {$least * pow($ratio, double($index) / ($count - 1))}]]
    }
    return $widths
}

# List the wake-up vectors in which the receiver must hold its controlled level
#
# A footer cell wakes when S rises and its receiver must stay at 1 where the cell
# settles to 0; a header cell is the mirror image.
proc sweep::wakeups {rows kind inputs function} {
    set asleep [expr {$kind eq "header"}]
    set held [expr {$kind eq "header"}]
    set result {}
    set index 0
    foreach row $rows {
        set sleep [lindex $row end]
        if {$index > 0 && $previous == $asleep && $sleep != $asleep} {
            set values [dict create]
            foreach input $inputs bit [lrange $row 0 end-1] {
                dict set values $input $bit
            }
            if {[logic $function $values] == $held} {
                lappend result $index
            }
        }
        set previous $sleep
        incr index
    }
    if {[llength $result] == 0} {
        error "the vector set has no wake-up with the receiver held"
    }
    return $result
}

# Keep the wake-ups whose data inputs stay as they were, so the receiver sees a stale level
proc sweep::data_held {rows windows} {
    set result {}
    foreach vector $windows {
        set before [lrange [lindex $rows $vector-1] 0 end-1]
        if {$vector > 0 && [lrange [lindex $rows $vector] 0 end-1] eq $before} {
            lappend result $vector
        }
    }
    return $result
}

# Count the changes of the sleep pin over the vector set
proc sweep::toggles {rows} {
    set count 0
    set previous [lindex $rows 0 end]
    foreach row $rows {
        incr count [expr {[lindex $row end] != $previous}]
        set previous [lindex $row end]
    }
    return $count
}

# Write the energy circuit and the control script of the whole session
proc sweep::energy_deck {setup widths} {
    variable driver
    dict with setup {}
    set period [expr {$vectors::period_ns * 1e-9}]
    set stop [expr {$vectors::count * $period}]

    # Include the corner, the cells and the vectors
    set lines [list "* $cell: sleep-width sweep, energy over the vector set"]
    lappend lines ".include \"$header\""
    lappend lines ".include \"$netlist\""
    foreach path $kit_netlists {
        lappend lines ".include \"$path\""
    }
    lappend lines ".include \"$vector_path\"" ".param sweep_width=[lindex $widths 0]" ""

    # Give each part its own supplies
    lappend lines "* supplies of the cell, the receiver and the sleep driver"
    foreach part {cell receiver driver} {
        lappend lines "V${part}_vpwr ${part}_vpwr 0 {vdd}"
        if {$part eq "cell"} {
            lappend lines "Vcell_vpb cell_vpb 0 {vdd}" "Vcell_vnb cell_vnb 0 0"
        }
        lappend lines "V${part}_vgnd ${part}_vgnd 0 0"
    }

    # Place the sleep driver, the cell and the receiver
    lappend lines "" "* sleep net, through a meter into the cell's sleep pin"
    lappend lines "Vpin sleep sleep_pin 0"
    set sleep_node [dict create A sleep_in Y sleep VGND driver_vgnd VNB driver_vgnd \
        VPB driver_vpwr VPWR driver_vpwr]
    lappend lines [chain::place xdriver $driver_ports $sleep_node $driver]
    set nodes [dict create VGND cell_vgnd VNB cell_vnb VPB cell_vpb VPWR cell_vpwr \
        [string toupper $pin] sleep_pin [string toupper $output] y]
    foreach input $inputs {
        dict set nodes [string toupper $input] [string tolower $input]
    }
    lappend lines [chain::place xcell $ports $nodes $cell]
    set receiver_nodes [dict create A y B sleep VGND receiver_vgnd VNB receiver_vgnd \
        VPB receiver_vpwr VPWR receiver_vpwr Y r]
    lappend lines [chain::place xreceiver $receiver_ports $receiver_nodes $receiver] ""

    lappend lines "* Backward Euler, so that the current summed over the time steps is" \
        "* exactly the charge drawn" ".option maxord=1" ""

    # Step the widths, summing the supply charges and measuring the wake-up windows
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach width $widths {
        lappend lines "" "* energy and wake-up windows at $width um"
        lappend lines "alterparam sweep_width=$width" "reset"
        lappend lines "tran 10p [format %.6g $stop] 0 1n"
        lappend lines "let points = length(time)"
        lappend lines "let step = time\[1,points-1\] - time\[0,points-2\]"
        foreach source {cell_vpwr cell_vpb receiver_vpwr driver_vpwr} {
            lappend lines "let q_$source = mean(i(v$source)\[1,points-1\]*step)*(points-1)"
        }
        lappend lines "let q_pin = mean(abs(i(vpin)\[1,points-1\])*step)*(points-1)"
        lappend lines "let span = time\[points-1\] - time\[0\]"
        lappend lines "echo \"energy $index \$&q_cell_vpwr \$&q_cell_vpb \$&q_receiver_vpwr\
            \$&q_driver_vpwr \$&q_pin \$&span\" >> sweep_raw.txt"
        foreach vector $windows {
            set start [format %.6g [expr {$vector * $period}]]
            set end [format %.6g [expr {($vector + 1) * $period}]]
            set late [format %.6g [expr {($vector + 1) * $period - 1e-9}]]
            lappend lines "meas tran low min v(r) from=$start to=$end > /dev/null"
            lappend lines "meas tran high max v(r) from=$start to=$end > /dev/null"
            set probes {}
            foreach node [concat r y [lmap input $inputs {string tolower $input}] sleep] {
                lappend lines "meas tran at_$node find v($node) at=$late > /dev/null"
                lappend probes "\$&at_$node"
            }
            lappend lines "echo \"window $index $vector \$&low \$&high [join $probes]\" >> sweep_raw.txt"
            lappend lines "unlet low high [join [lmap probe $probes {string range $probe 2 end}]]"
        }
        lappend lines "destroy all"
        incr index
    }
    # Load the chains as a second circuit, so that the long transient runs without them
    lappend lines "" "* FO4 chains at each width" "source chain.cir"
    set index 0
    foreach width $widths {
        lappend lines "" "* FO4 chains at $width um"
        # Stop at 7 ns, after the middle stage's second edge at ss
        lappend lines "alterparam sweep_width=$width" "reset" "tran 5p 7n"
        lappend lines "let half = 0.5*v(chain_vdd)\[0\]"
        foreach input $inputs {
            set node [string tolower $input]
            lassign [dict get $edges $input] rise_from fall_from
            lappend lines "meas tran out_rise trig v(${node}1) val=\$&half $rise_from=1\
                targ v(${node}2) val=\$&half rise=1 > /dev/null"
            lappend lines "meas tran out_fall trig v(${node}1) val=\$&half $fall_from=1\
                targ v(${node}2) val=\$&half fall=1 > /dev/null"
            lappend lines "echo \"delay $index $input \$&out_rise \$&out_fall\" >> sweep_raw.txt"
            lappend lines "unlet out_rise out_fall"
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Write the FO4 chains, three stages each with four loads, one chain per data input
proc sweep::chain_deck {setup widths} {
    dict with setup {}
    # Include the corner and the scaled cell
    set lines [list "* $cell: FO4 chains for the sleep-width sweep"]
    lappend lines ".include \"$header\"" ".include \"$netlist\""
    lappend lines ".param sweep_width=[lindex $widths 0]" ""
    lappend lines "Vchain_vdd chain_vdd 0 {vdd}"
    lappend lines "Vchain_in chain_in 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)"
    lappend lines {*}[chain::stages $cell "" $cell $ports chain_vdd chain_in]
    lappend lines ".end"
    return [join $lines \n]\n
}

# Run one ngspice session in the run folder and check its log
proc sweep::run {folder deck} {
    figures::ngspice $folder $deck sweep.log
}

# Read what the session wrote, checking it against the vectors and the grid
#
# Returns a dict with energy (point -> six numbers), windows (point -> vector ->
# {low high}) and delays (point -> input -> {rise fall}).
proc sweep::measurements {path count inputs rows windows vdd} {
    set energy [dict create]
    set swings [dict create]
    set delays [dict create]
    foreach {number line} [figures::lines $path] {
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        switch -- $kind {
            energy {
                if {[llength $words] != 8} {
                    error "$where: an energy line needs the point and six numbers"
                }
                set point [point [lindex $words 1] $count $where]
                if {[dict exists $energy $point]} {
                    error "$where: energy of point $point appears twice"
                }
                dict set energy $point [lmap value [lrange $words 2 end] {
                    figures::number $value $where
                }]
            }
            window {
                set width [expr {8 + [llength $inputs]}]
                if {[llength $words] != $width} {
                    error "$where: a window line needs the point, the vector, two voltages\
                        and [expr {$width - 5}] settled levels"
                }
                set point [point [lindex $words 1] $count $where]
                set vector [lindex $words 2]
                if {$vector ni $windows} {
                    error "$where: \"$vector\" is not a wake-up vector"
                }
                if {[dict exists $swings $point $vector]} {
                    error "$where: vector $vector of point $point appears twice"
                }
                set values [lmap value [lrange $words 3 end] {figures::number $value $where}]
                lassign $values low high settled
                if {$settled < $low || $settled > $high} {
                    error "$where: the receiver's settled level lies outside its window"
                }
                set bits [lmap value [lrange $values 4 end] {sleep::bit $value $vdd $where}]
                if {$bits ne [lindex $rows $vector]} {
                    error "$where: vector $vector had inputs {$bits}, the vector set gives\
                        {[lindex $rows $vector]}"
                }
                dict set swings $point $vector [lrange $values 0 3]
            }
            delay {
                if {[llength $words] != 5} {
                    error "$where: a delay line needs the point, the input and two delays"
                }
                set point [point [lindex $words 1] $count $where]
                set input [lindex $words 2]
                if {$input ni $inputs} {
                    error "$where: unknown input \"$input\""
                }
                if {[dict exists $delays $point $input]} {
                    error "$where: $input of point $point appears twice"
                }
                set values {}
                foreach value [lrange $words 3 end] {
                    set seconds [figures::number $value $where]
                    if {$seconds <= 0} {
                        error "$where: delay $value is not positive"
                    }
                    lappend values $seconds
                }
                dict set delays $point $input $values
            }
            default {
                error "$where: cannot read \"$line\""
            }
        }
    }
    for {set point 0} {$point < $count} {incr point} {
        if {![dict exists $energy $point]} {
            error "[file tail $path]: no energy at point $point"
        }
        foreach vector $windows {
            if {![dict exists $swings $point $vector]} {
                error "[file tail $path]: no window of vector $vector at point $point"
            }
        }
        foreach input $inputs {
            if {![dict exists $delays $point $input]} {
                error "[file tail $path]: no delay from $input at point $point"
            }
        }
    }
    return [dict create energy $energy windows $swings delays $delays]
}

# Read a grid point index
proc sweep::point {text count where} {
    if {![string is integer -strict $text] || $text < 0 || $text >= $count} {
        error "$where: \"$text\" is not a grid point below $count"
    }
    return $text
}

# Give the least value of a dict and its key; the first key wins a tie
proc sweep::least {values} {
    if {[dict size $values] == 0} {
        error "nothing to take the least of"
    }
    set best_key ""
    set best ""
    dict for {key value} $values {
        if {[catch {figures::number $value $key}]} {
            error "\"$value\" at $key is not a number"
        }
        if {$best eq "" || $value < $best} {
            set best $value
            set best_key $key
        }
    }
    return [list $best_key $best]
}

# Keep the widths whose delay is within the margin of the widest width's
proc sweep::fast_enough {delays margin} {
    if {[dict size $delays] == 0} {
        error "no delays to compare"
    }
    dict for {width delay} $delays {
        if {[catch {figures::number $delay $width}] || $delay <= 0} {
            error "delay \"$delay\" at $width is not a positive number"
        }
    }
    set reference [lindex [dict values $delays] end]
    set limit [expr {$reference * (1.0 + $margin)}]
    set result [dict create]
    dict for {width delay} $delays {
        if {$delay <= $limit} {
            dict set result $width $delay
        }
    }
    return $result
}

# Take the least-energy width among those fast enough
proc sweep::width_delay {energies delays margin} {
    if {[dict keys $energies] ne [dict keys $delays]} {
        error "energies at {[dict keys $energies]} but delays at {[dict keys $delays]}"
    }
    set candidates [dict create]
    dict for {width delay} [fast_enough $delays $margin] {
        dict set candidates $width [dict get $energies $width]
    }
    return [lindex [least $candidates] 0]
}

# Give the slowest rise, the slowest fall and their mean over the data inputs
proc sweep::fo4 {by_input} {
    set rises [dict create]
    set falls [dict create]
    dict for {input pair} $by_input {
        lassign $pair rise fall
        dict set rises $input $rise
        dict set falls $input $fall
    }
    set rise [lindex [figures::greatest $rises] 1]
    set fall [lindex [figures::greatest $falls] 1]
    return [list $rise $fall [expr {($rise + $fall) / 2.0}]]
}

# Give the receiver's worst move toward the wrong rail over the wake-up windows
proc sweep::excursion {windows kind vdd} {
    set moves [dict create]
    dict for {vector values} $windows {
        lassign $values low high settled
        if {$kind eq "footer"} {
            set controlled $vdd
            dict set moves $vector [expr {$vdd - $low}]
        } else {
            set controlled 0.0
            dict set moves $vector $high
        }
        if {abs($settled - $controlled) > $sleep::settled * $vdd} {
            error "the receiver settled at $settled V after the wake-up in vector $vector"
        }
    }
    return [figures::greatest $moves]
}

# Compute the sweep figures from the measurements
#
# Energies are drawn from VPWR and VPB of the cell, the receiver and the driver;
# ngspice gives a source that feeds the circuit a negative current.
proc sweep::summarise {data grid kind vdd toggles {held {}}} {
    variable delay_margin
    set energies [dict create]
    set delays [dict create]
    set table {}
    set index 0
    foreach width $grid {
        lassign [dict get $data energy $index] cell cell_vpb receiver driver pin span
        set energy [expr {-$vdd * ($cell + $cell_vpb + $receiver + $driver)}]
        if {$energy <= 0} {
            error "the sweep drew no energy at $width um"
        }
        dict set energies $width $energy
        lassign [fo4 [dict get $data delays $index]] rise fall mean
        dict set delays $width $mean
        set windows [dict get $data windows $index]
        lassign [excursion $windows $kind $vdd] vector move
        set held_move ""
        if {[llength $held] > 0} {
            set kept [dict filter $windows script {key value} {expr {$key in $held}}]
            set held_move [lindex [excursion $kept $kind $vdd] 1]
        }
        lappend table [dict create width $width energy $energy fo4 $mean tplh $rise tphl $fall \
            excursion $move vector $vector held $held_move pin [expr {$pin / ($toggles * $vdd)}]]
        incr index
    }
    lassign [least $energies] width energy
    set width_delay [width_delay $energies $delays $delay_margin]
    return [dict create width $width energy $energy at_grid_end [expr {$width eq [lindex $grid 0]}] \
        at_top [expr {$width eq [lindex $grid end]}] width_delay $width_delay table $table]
}

# Write the per-width table
proc sweep::write_table {path title table} {
    set lines [list "# $title"]
    lappend lines "# vector: the wake-up of the worst excursion; held_v: the worst over wake-ups\
        whose data inputs stay"
    lappend lines [format "%-9s %10s %8s %8s %8s %12s %8s %10s %8s" width_um energy_fj fo4_ps \
        tplh_ps tphl_ps excursion_v vector held_v pin_ff]
    foreach row $table {
        dict with row {
            set held_text -
            if {$held ne ""} {
                set held_text [format %.5f $held]
            }
            lappend lines [format "%-9s %10.4f %8.2f %8.2f %8.2f %12.5f %8d %10s %8.4f" $width \
                [expr {$energy * 1e15}] [expr {$fo4 * 1e12}] [expr {$tplh * 1e12}] \
                [expr {$tphl * 1e12}] $excursion $vector $held_text [expr {$pin * 1e15}]]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Gather what a run needs from the cell definitions, the netlists and the vectors
proc sweep::prepare {cell folder header netlist_path} {
    global root
    variable receivers
    variable driver
    variable models
    variable rails
    variable least_um
    variable span
    variable points

    # Take the cell's kind and pins
    set kind [cvg_cell $cell kind]
    set pin [cvg_cell $cell sleep]
    set inputs [cvg_cell $cell inputs]
    set receiver [dict get $receivers $kind]
    set family [dict get $models $kind]
    set rail [dict get $rails $kind]
    foreach path [list $header $netlist_path] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }

    # Check the kit cells
    set kit_netlists {}
    foreach name [list $driver $receiver] {
        set path [file join $figures::kit_folder $name.spice]
        if {![file isfile $path]} {
            error "no $path; make extracts the kit cells"
        }
        set text [figures::text $path]
        if {![figures::extracted $text $name]} {
            error "$path is not an extracted netlist"
        }
        lappend kit_netlists $path
        set kit_ports($name) [dict get [parse $text $name] ports]
    }

    # Find and merge the sleep device
    set parsed [parse [figures::text $netlist_path] $cell]
    set devices [dict get $parsed devices]
    set sleep_devices [sleep_devices $devices $pin]
    set virtual [virtual_rail $sleep_devices $rail $family]
    set logic [logic_width $devices $pin $virtual $family]
    set merged [merge $sleep_devices $virtual]
    set swept [file join $folder swept_cell.spice]
    set channel [open $swept w]
    puts -nonewline $channel "* $cell with its sleep device scaled by sweep_width\n"
    puts -nonewline $channel [rewrite $parsed $sleep_devices $merged $virtual $pin $rail]
    close $channel

    # Read the vectors and choose the timed edges
    set short [string range $cell 4 end]
    set vector_path [file join $root tests cases vectors sweep_$short.sp]
    set rows [sleep::vectors $vector_path [concat $inputs $pin]]
    set edges [dict create]
    foreach input $inputs {
        set inverting [lindex [sensitizing $cell $input] 1]
        dict set edges $input [expr {$inverting ? {fall rise} : {rise fall}}]
    }

    return [dict create cell $cell kind $kind pin $pin inputs $inputs output [cvg_cell $cell output] \
        receiver $receiver header $header netlist $swept kit_netlists $kit_netlists \
        ports [dict get $parsed ports] driver_ports $kit_ports($driver) \
        receiver_ports $kit_ports($receiver) vector_path $vector_path rows $rows edges $edges \
        drawn [dict get $merged w] fingers [llength $sleep_devices] logic $logic \
        grid [grid $least_um [expr {$span * $logic}] $points] \
        windows [wakeups $rows $kind $inputs [cvg_cell $cell function]]]
}

# Write both decks, run them, and read the measurements
proc sweep::simulate {setup folder grid vdd} {
    file delete [file join $folder sweep_raw.txt]
    set channel [open [file join $folder chain.cir] w]
    puts -nonewline $channel [chain_deck $setup $grid]
    close $channel
    set channel [open [file join $folder sweep.sp] w]
    puts -nonewline $channel [energy_deck $setup $grid]
    close $channel
    run $folder sweep.sp
    return [measurements [file join $folder sweep_raw.txt] [llength $grid] \
        [dict get $setup inputs] [dict get $setup rows] [dict get $setup windows] $vdd]
}

# Print the figures of one bench run
proc sweep::main {cell} {
    global env
    set folder [figures::folder]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set vdd [figures::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "an unnamed corner"}]

    # Prepare and run the session
    set setup [prepare $cell $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set grid [dict get $setup grid]
    puts "sweep: $cell at $corner, sleep device [dict get $setup drawn] um in\
        [dict get $setup fingers] finger(s), logic device [dict get $setup logic] um"
    puts "sweep: widths $grid um, [llength [dict get $setup windows]] wake-up vectors"
    flush stdout

    set data [simulate $setup $folder $grid $vdd]

    # Compute the figures and the table
    set toggles [toggles [dict get $setup rows]]
    set held [data_held [dict get $setup rows] [dict get $setup windows]]
    set result [summarise $data $grid [dict get $setup kind] $vdd $toggles $held]
    write_table [file join $folder sweep.txt] "$cell at $corner, sleep device drawn\
        [dict get $setup drawn] um, logic device [dict get $setup logic] um" [dict get $result table]
    puts "sweep: table in [file join $folder sweep.txt]"

    # Print the figures
    set width [dict get $result width]
    if {[dict get $result at_grid_end]} {
        puts "sweep: the least energy is at the grid's least width, $width um, so the grid\
            holds no interior optimum"
    } elseif {[dict get $result at_top]} {
        puts "sweep: the least energy is at the grid's greatest width, $width um"
    }
    figures::print width_um $width
    figures::print at_grid_end [dict get $result at_grid_end]
    figures::print width_delay_um [dict get $result width_delay]
    figures::print logic_width_um [dict get $setup logic]
    figures::print width_ratio [expr {[dict get $result width_delay] / [dict get $setup logic]}]
    figures::print energy_fj [expr {[dict get $result energy] * 1e15}]
    foreach row [dict get $result table] {
        figures::print excursion_v [dict get $row excursion]
    }
    figures::print drawn_width_um [dict get $setup drawn]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/sweep.tcl CELL"
        exit 2
    }
    if {[catch {sweep::main [lindex $argv 0]} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
