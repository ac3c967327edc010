# Bench figures by a second method

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder bench_methods]
set templates [file join $cases bench_methods]
set library [file join $root lib]

source [file join $root char corners.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root benches fo4.tcl]
source [file join $root benches sleep.tcl]

# OpenSTA drives an arc with a straight ramp into a lumped load, while a bench stage sees
# the curved edge of the stage before it and four real input pins. That moves the delays
# by -19% to +2% here, so 25% keeps a margin and still fails a factor of 2.
set delay_tolerance 0.25

# One device at the bench's bias, models and ngspice settings gives the bench's DC current
# to six digits. 5% still fails the 19% between the two inverter states at ss.
set device_tolerance 0.05

# The stack estimate adds only a linear interpolation of a 0.25 mV sweep, so it keeps 5%
set stack_tolerance 0.05

# Middle-node sweep in V
set sweep_span 0.5
set sweep_step 0.00025

set delay_corner tt_025C_1v80
set sleep_corners {tt_025C_1v80 ss_100C_1v60}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# Timed cells and their benches; side inputs take the levels of the cell table
set timed_cells {
    cvg_inv_f_1 {bench fo4_inv_f_1}
    cvg_nand2_f_1 {bench fo4_nand2_f_1}
    cvg_a21oi_f_1 {bench fo4_a21oi_f_1}
    cvg_nor2_h_1 {bench fo4_nor2_h_1}
    cvg_o21ai_h_1 {bench fo4_o21ai_h_1}
}

# Run signoff sim on some benches at one corner
proc run_signoff {out corner benches} {
    global root
    require_tool signoff
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/cvg.toml {*}$benches --corner $corner \
        -j [llength $benches] --out $out 2>@1} log]
    cd $here
    write_text $out.log $log
    if {$failed} {
        error "signoff sim failed at $corner, see $out.log"
    }
    return $out
}

# Run the benches of a corner once and keep the output folder
proc bench_output {corner} {
    global scratch timed_cells delay_corner bench_runs
    if {[info exists bench_runs($corner)]} {
        lassign $bench_runs($corner) code result
        return -code $code $result
    }
    set code [catch {
        set benches {}
        if {$corner eq $delay_corner} {
            dict for {cell entry} $timed_cells {
                lappend benches [dict get $entry bench]
            }
        }
        lappend benches sleep_inv_f_1
        puts "  signoff sim of [join $benches {, }] at $corner"
        flush stdout
        run_signoff [file join $scratch signoff_$corner] $corner $benches
    } result]
    set bench_runs($corner) [list $code $result]
    return -code $code $result
}

# Name the run folder of one bench
proc run_folder {corner bench} {
    set folder [file join [bench_output $corner] spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "signoff sim left no run folder $folder"
    }
    return $folder
}

# Read the FO4 timings of a cell
proc bench_timings {cell} {
    global timed_cells delay_corner
    set folder [run_folder $delay_corner [dict get $timed_cells $cell bench]]
    return [fo4::timings [file join $folder fo4.txt] [cvg_cell $cell inputs]]
}

# Read the committed Liberty once
proc liberty {} {
    global library delay_corner liberty_group
    if {![info exists liberty_group]} {
        set liberty_group [liberty_read::read [file join $library cvg_$delay_corner.lib]]
    }
    return $liberty_group
}

# Read a pin capacitance in pF
proc pin_capacitance {group cell pin} {
    set cells [liberty_read::children $group cell $cell]
    if {[llength $cells] != 1} {
        error "the Liberty has [llength $cells] cells named $cell"
    }
    set pins [liberty_read::children [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        error "$cell has [llength $pins] pins named $pin"
    }
    set attributes [lindex $pins 0 2]
    if {![dict exists $attributes capacitance]
            || ![string is double -strict [dict get $attributes capacitance]]} {
        error "$cell pin $pin has no readable capacitance"
    }
    return [dict get $attributes capacitance]
}

# Run one OpenSTA script and return its output
proc run_sta {script} {
    require_tool sta
    set here [pwd]
    cd [file dirname $script]
    set failed [catch {exec sta -no_init -no_splash -exit [file tail $script] 2>@1} log]
    cd $here
    if {$failed} {
        error "OpenSTA failed on $script: $log"
    }
    if {[regexp -line {^Error.*$} $log found]} {
        error "OpenSTA reported \"$found\" on $script"
    }
    return $log
}

# Read the delays, loads and wrong-sense paths from an OpenSTA log
proc read_arcs {log} {
    set sections [dict create]
    set name ""
    foreach line [split $log \n] {
        if {[regexp {^section (\w+)$} $line -> name]} {
            dict set sections $name ""
        } elseif {$name ne ""} {
            dict append sections $name $line\n
        }
    }
    set result [dict create]
    foreach {edge symbol} {rise ^ fall v} {
        if {![dict exists $sections $edge] || ![regexp -line \
                {^\s*(\S+)\s+(\S+)\s+\S+\s+(\S)\s+dut/\w+\s} [dict get $sections $edge] \
                -> load delay found]} {
            error "OpenSTA found no $edge path to the output"
        }
        if {$found ne $symbol || ![string is double -strict $load]
                || ![string is double -strict $delay]} {
            error "unreadable OpenSTA $edge path"
        }
        dict set result $edge [expr {$delay * 1e-9}]
        dict set result ${edge}_load $load
    }
    if {![dict exists $sections same]} {
        error "OpenSTA log has no wrong-sense section"
    }
    set paths [regexp -all {Startpoint:} [dict get $sections same]]
    set empty [regexp -all {No paths found\.} [dict get $sections same]]
    if {$paths + $empty != 2} {
        error "unreadable OpenSTA wrong-sense section"
    }
    dict set result same_edge $paths
    return $result
}

# Time one input of a cell in OpenSTA at the bench slews, once
proc sta_arcs {cell input} {
    global scratch library delay_corner timed_cells sta_runs
    if {[info exists sta_runs($cell/$input)]} {
        lassign $sta_runs($cell/$input) code result
        return -code $code $result
    }
    set code [catch {
        set group [liberty]
        set output [cvg_cell $cell output]
        set first [lindex [cvg_cell $cell inputs] 0]
        set target [expr {[pin_capacitance $group $cell $input]
            + 3 * [pin_capacitance $group $cell $first]}]

        # OpenSTA adds the driver's own output capacitance to the net, and the tables
        # index that net, so the port carries the whole external target.
        set port_load $target
        set net [expr {$target + [pin_capacitance $group $cell $output]}]

        # Every cell here inverts, so the output rise follows the input fall
        set timings [dict get [bench_timings $cell] cvg $input]
        set fall_slew [expr {[lindex [dict get $timings rise] 1] * 1e9}]
        set rise_slew [expr {[lindex [dict get $timings fall] 1] * 1e9}]

        # Set the sleep pin awake and the side inputs
        set awake [expr {[cvg_cell $cell kind] eq "footer" ? 1 : 0}]
        set cases [list "set_case_analysis $awake [cvg_cell $cell sleep]"]
        dict for {other level} [dict get [cvg_cell $cell sides] $input] {
            lappend cases "set_case_analysis $level $other"
        }

        set netlist [cell_netlist $cell [file join $scratch arc_$cell.v]]
        set script [write_template arcs.tcl [list \
            @CELL@ $cell @INPUT@ $input @OUTPUT@ $output @CORNER@ $delay_corner \
            @LIBERTY@ [file join $library cvg_$delay_corner.lib] @NETLIST@ $netlist \
            @CASES@ [join $cases \n] @RISE_SLEW@ [format %.6f $rise_slew] \
            @FALL_SLEW@ [format %.6f $fall_slew] @PORT_LOAD@ [format %.6f $port_load]] \
            [file join $scratch arcs_${cell}_$input.tcl]]
        set arcs [read_arcs [run_sta $script]]
        foreach edge {rise fall} {
            if {abs([dict get $arcs ${edge}_load] - $net) > 1e-6} {
                error "OpenSTA loads $cell with [dict get $arcs ${edge}_load] pF, not $net pF"
            }
        }
        dict set arcs load $target
        dict set arcs rise_slew $rise_slew
        dict set arcs fall_slew $fall_slew
        set arcs
    } result]
    set sta_runs($cell/$input) [list $code $result]
    return -code $code $result
}

# Compare a bench delay with OpenSTA
proc compare_delay {what bench sta} {
    global delay_tolerance
    set gap [expr {$sta / $bench - 1}]
    set text [format "%s: bench %.1f ps, OpenSTA %.1f ps, gap %+.1f%%" \
        $what [expr {$bench * 1e12}] [expr {$sta * 1e12}] [expr {$gap * 100}]]
    if {!(abs($gap) <= $delay_tolerance)} {
        error "$text, outside [expr {round($delay_tolerance * 100)}]%"
    }
    return $text
}

# Compare a bench current with an estimate
proc compare_current {what bench estimate tolerance} {
    set gap [expr {$estimate / $bench - 1}]
    set text [format "%s: bench %.4g fA, estimate %.4g fA, gap %+.2f%%" \
        $what [expr {$bench * 1e15}] [expr {$estimate * 1e15}] [expr {$gap * 100}]]
    if {!(abs($gap) <= $tolerance)} {
        error "$text, outside [expr {round($tolerance * 100)}]%"
    }
    return $text
}

# Find the devices of a subcircuit with a model and a gate net
proc find_devices {text subckt model gate} {
    set found {}
    foreach line [figures::devices $text $subckt] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq $model && [lindex $words 2] eq $gate} {
            lappend found $words
        }
    }
    if {[llength $found] == 0} {
        error "$subckt has no $model device on gate $gate"
    }
    return $found
}

# Find the one device of a subcircuit with a model and a gate net
proc find_device {text subckt model gate} {
    set found [find_devices $text $subckt $model $gate]
    if {[llength $found] != 1} {
        error "$subckt has [llength $found] $model devices on gate $gate, expected 1"
    }
    return [lindex $found 0]
}

# Name the diffusion of a device opposite one net
proc other_diffusion {words net} {
    lassign $words name first gate second
    if {$first eq $net} {
        return $second
    }
    if {$second eq $net} {
        return $first
    }
    error "device $name does not touch $net"
}

# Give a device's model and sizes with one net's diffusion as the drain
#
# Magic lists the two diffusions in either order and gives ad and pd to the first one,
# which need not be the drain of the bias used here.
proc device_sizes {words drain} {
    lassign $words name first gate second bulk model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key {w l ad pd as ps} {
        if {![dict exists $values $key]} {
            error "device $name has no $key"
        }
    }
    if {$first eq $drain} {
        set sides {ad pd as ps}
    } elseif {$second eq $drain} {
        set sides {as ps ad pd}
    } else {
        error "device $name does not touch $drain"
    }
    set text "$model w=[dict get $values w] l=[dict get $values l]"
    foreach key {ad pd as ps} side $sides {
        append text " $key=[dict get $values $side]"
    }
    return $text
}

# Find where the top device's source current meets the bottom device's drain current
#
# Returns the middle-node voltage, the current there and the share of it that leaves
# by the bottom device's source, which is what VGND carries.
proc stack_balance {path} {
    if {![file readable $path]} {
        error "no sweep file $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne {i(vtop_source) i(vbottom_drain) i(vbottom_source)}} {
        error "sweep file $path has columns \"$header\""
    }
    set previous {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 4} {
            error "unparsable sweep line \"$line\""
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "unparsable sweep line \"$line\""
            }
        }
        lassign $row middle top bottom source
        set excess [expr {$top - $bottom}]
        if {[llength $previous] > 0 && [lindex $previous 3] > 0 && $excess <= 0} {
            lassign $previous middle_0 top_0 source_0 excess_0
            set fraction [expr {$excess_0 / ($excess_0 - $excess)}]
            return [dict create \
                middle [expr {$middle_0 + $fraction * ($middle - $middle_0)}] \
                balance [expr {$top_0 + $fraction * ($top - $top_0)}] \
                vgnd [expr {$source_0 + $fraction * ($source - $source_0)}]]
        }
        set previous [list $middle $top $source $excess]
    }
    error "the stack currents do not cross in $path"
}

# Estimate the inverter sleep currents from single devices, once per corner
proc device_figures {corner} {
    global scratch nfet pfet sweep_span sweep_step device_runs
    if {[info exists device_runs($corner)]} {
        lassign $device_runs($corner) code result
        return -code $code $result
    }
    set code [catch {
        set folder [run_folder $corner sleep_inv_f_1]
        set text [regsub -all {\n\+} [read_text [file join $folder cells.spice]] " "]

        # Take the devices that the bench simulated
        set twin [cvg_cell cvg_inv_f_1 twin]
        set twin_pfet [find_device $text $twin $pfet A]
        set twin_nfet [find_device $text $twin $nfet A]
        set top [find_device $text cvg_inv_f_1 $nfet A]
        set middle [other_diffusion $top Y]
        set bottom {}
        set number 0
        foreach finger [find_devices $text cvg_inv_f_1 $nfet S] {
            if {[other_diffusion $finger $middle] ne "VGND"} {
                error "an S device of cvg_inv_f_1 does not sit between $middle and VGND"
            }
            lappend bottom "xbottom$number bottom_drain 0 bottom_source 0 [device_sizes $finger $middle]"
            incr number
        }

        # Run under the bench's options and .spiceinit, because its HSPICE mode moves
        # the pfet off current at ss by 0.7%.
        set options [lsearch -all -inline -regexp \
            [split [read_text [file join $folder run.sp]] \n] {(?i)^\.option}]
        set init [file join [bench_output $corner] spice .spiceinit]
        if {![file readable $init]} {
            error "signoff sim left no $init"
        }
        set work [file join $scratch devices_$corner]
        file mkdir $work
        file copy -force $init [file join $work .spiceinit]

        set settings [corners::get $corner]
        set deck [write_template devices.sp [list \
            @CORNER@ $corner @MODELS@ [join [corners::model_lines $corner] \n] \
            @OPTIONS@ [join $options \n] @TEMP@ [dict get $settings temperature] \
            @VDD@ [dict get $settings voltage] \
            @PFET@ [device_sizes $twin_pfet Y] @NFET@ [device_sizes $twin_nfet Y] \
            @TOP@ [device_sizes $top Y] @BOTTOM@ [join $bottom \n] \
            @SPAN@ $sweep_span @STEP@ $sweep_step @SWEEP@ sweep.txt] \
            [file join $work devices.sp]]
        puts "  single devices at $corner, middle node swept to $sweep_span V"
        flush stdout
        set figures [read_figures [run_ngspice $deck] {pfet_drain nfet_drain nfet_source}]
        dict merge $figures [stack_balance [file join $work sweep.txt]]
    } result]
    set device_runs($corner) [list $code $result]
    return -code $code $result
}

# Read the DC currents of the sleep bench, per vector
proc sleep_currents {corner} {
    global root
    set rows [sleep::vectors [file join $root tests cases vectors sleep_inv_f_1.sp] \
        [cvg_cell cvg_inv_f_1 inputs]]
    set data [sleep::measurements \
        [file join [run_folder $corner sleep_inv_f_1] sleep.txt] $rows \
        [dict get [corners::get $corner] voltage]]
    return [list $rows [dict get $data dc]]
}

# Find the vector of one input level that is furthest from an estimate
proc furthest_vector {corner level name estimate} {
    lassign [sleep_currents $corner] rows dc
    set best {}
    set worst -1
    foreach index [lsearch -all -exact $rows $level] {
        set bench [dict get $dc $index $name]
        if {$bench <= 0} {
            error "vector $index at $corner has $name $bench A, not positive"
        }
        set gap [expr {abs($estimate / $bench - 1)}]
        if {$gap > $worst} {
            set worst $gap
            set best [list $index $bench]
        }
    }
    if {[llength $best] == 0} {
        error "no vector with A=$level at $corner"
    }
    return $best
}

# Compare FO4 delays with OpenSTA
dict for {cell entry} $timed_cells {
    foreach input [cvg_cell $cell inputs] {
        foreach edge {rise fall} {
            test bench_methods-1.1-$cell-$input-$edge \
                "$cell $input to Y $edge delay against OpenSTA" -body {
                set bench [lindex [dict get [bench_timings $cell] cvg $input $edge] 0]
                set arcs [sta_arcs $cell $input]
                set slew [dict get $arcs [expr {$edge eq "rise" ? "fall" : "rise"}]_slew]
                set text [compare_delay "$cell $input $edge" $bench [dict get $arcs $edge]]
                puts [format "  %s (slew %.1f ps, load %.2f fF)" \
                    $text [expr {$slew * 1e3}] [expr {[dict get $arcs load] * 1e3}]]
                return within
            } -result within
        }
    }

    test bench_methods-1.2-$cell "OpenSTA has no arc of $cell that keeps the edge" -body {
        lmap input [cvg_cell $cell inputs] {dict get [sta_arcs $cell $input] same_edge}
    } -result [lrepeat [llength [cvg_cell $cell inputs]] 0]
}

# A swapped edge should fail the comparison, but rise and fall often differ by less
# than the method's own spread. The arcs whose swapped edge still passes are
# a listed miss (signoff/pending, project:method:fo4_swapped_edge); the test fails when
# that list changes.
set swap_misses {
    {cvg_inv_f_1 A rise} {cvg_inv_f_1 A fall}
    {cvg_nand2_f_1 A rise} {cvg_nand2_f_1 A fall} {cvg_nand2_f_1 B rise} {cvg_nand2_f_1 B fall}
    {cvg_a21oi_f_1 A1 rise} {cvg_a21oi_f_1 A1 fall} {cvg_a21oi_f_1 A2 rise} {cvg_a21oi_f_1 A2 fall}
    {cvg_a21oi_f_1 B1 fall}
    {cvg_nor2_h_1 A fall} {cvg_nor2_h_1 B fall}
    {cvg_o21ai_h_1 A1 rise} {cvg_o21ai_h_1 A1 fall} {cvg_o21ai_h_1 A2 fall} {cvg_o21ai_h_1 B1 rise}
    {cvg_o21ai_h_1 B1 fall}
}
set swap_misses [lrange $swap_misses 0 end]

test bench_methods-1.3 {arcs whose swapped edge still passes are the listed ones} -body {
    set passed {}
    dict for {cell entry} $timed_cells {
        foreach input [cvg_cell $cell inputs] {
            set timings [dict get [bench_timings $cell] cvg $input]
            set arcs [sta_arcs $cell $input]
            foreach edge {rise fall} other {fall rise} {
                set bench [lindex [dict get $timings $edge] 0]
                set sta [dict get $arcs $other]
                if {![catch {compare_delay "$cell $input $edge" $bench $sta}]} {
                    puts [format "  listed miss: %s %s %s swapped passes (%+.0f%%)" $cell \
                        $input $edge [expr {($sta / $bench - 1) * 100}]]
                    lappend passed [list $cell $input $edge]
                }
            }
        }
    }
    return $passed
} -result $swap_misses

# Compare sleep currents with single devices
foreach corner $sleep_corners {
    test bench_methods-2.1-$corner "twin inverter VGND current with A=1 at $corner" -body {
        set estimate [dict get [device_figures $corner] pfet_drain]
        lassign [furthest_vector $corner 1 twin_vgnd $estimate] index bench
        puts "  [compare_current "pfet drain, vector $index" $bench $estimate \
            $device_tolerance]"
        return within
    } -result within

    test bench_methods-2.2-$corner "twin inverter VGND current with A=0 at $corner" -body {
        set figures [device_figures $corner]

        # Compare the source current, because the drain junction leaks into VNB rather
        # than VGND and adds 45% to the drain current at ss
        set estimate [dict get $figures nfet_source]
        lassign [furthest_vector $corner 0 twin_vgnd $estimate] index bench
        puts "  [compare_current "nfet source, vector $index" $bench $estimate \
            $device_tolerance]"
        puts [format "  nfet drain current %.4g fA" [expr {[dict get $figures nfet_drain] * 1e15}]]
        return within
    } -result within

    test bench_methods-2.3-$corner "cvg_inv_f_1 asleep VGND current with A=0 at $corner" -body {
        set figures [device_figures $corner]

        # Take the bottom device's source current at the balance, because the rest of the
        # current leaves through the middle-node junctions into VNB, 95% of it at ss
        set estimate [dict get $figures vgnd]
        lassign [furthest_vector $corner 0 dut_vgnd $estimate] index bench
        puts "  [compare_current "stack, vector $index" $bench $estimate $stack_tolerance]"
        puts [format "  middle node %.2f mV, where both devices carry %.4g fA" \
            [expr {[dict get $figures middle] * 1e3}] [expr {[dict get $figures balance] * 1e15}]]
        return within
    } -result within

    test bench_methods-2.4-$corner "each estimate fails against the other input level at $corner" -body {
        set figures [device_figures $corner]
        lassign [sleep_currents $corner] rows dc
        set one [lsearch -exact $rows 1]
        set zero [lsearch -exact $rows 0]
        list \
            [catch {compare_current p [dict get $dc $zero twin_vgnd] \
                [dict get $figures pfet_drain] $device_tolerance}] \
            [catch {compare_current n [dict get $dc $one twin_vgnd] \
                [dict get $figures nfet_source] $device_tolerance}] \
            [catch {compare_current s [dict get $dc $one dut_vgnd] \
                [dict get $figures vgnd] $stack_tolerance}]
    } -result {1 1 1}
}

# Fail on missing tools and bad inputs
set empty [file join $scratch empty]
file mkdir $empty

foreach tool {sta ngspice signoff} {
    test bench_methods-3.1-$tool "a missing $tool fails" -setup {
        set path $::env(PATH)
        set ::env(PATH) $empty
    } -body {
        switch -- $tool {
            sta {run_sta [file join $empty none.tcl]}
            ngspice {run_ngspice [file join $empty none.sp]}
            signoff {run_signoff [file join $empty out] tt_025C_1v80 fo4_inv_f_1}
        }
    } -cleanup {
        set ::env(PATH) $path
        unset -nocomplain ::auto_execs($tool)
    } -returnCodes error -result "$tool is not on PATH"
}

test bench_methods-3.2 {half and double the bench delay fail} -body {
    list [catch {compare_delay d 160e-12 80e-12}] [catch {compare_delay d 160e-12 320e-12}]
} -result {1 1}

test bench_methods-3.3 {delays just inside the tolerance pass and just outside fail} -body {
    list [catch {compare_delay d 100e-12 124.9e-12}] [catch {compare_delay d 100e-12 75.1e-12}] \
        [catch {compare_delay d 100e-12 125.1e-12}] [catch {compare_delay d 100e-12 74.9e-12}]
} -result {0 0 1 1}

test bench_methods-3.4 {currents just inside the tolerance pass and just outside fail} -body {
    list [catch {compare_current i 2e-15 2.09e-15 0.05}] \
        [catch {compare_current i 2e-15 2.11e-15 0.05}] \
        [catch {compare_current i 2e-15 1e-15 0.05}]
} -result {0 1 1}

test bench_methods-3.5 {the drain junction is read from either end of a device line} -body {
    set line {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15}
    list [device_sizes $line Y] [device_sizes $line VPWR]
} -result {{sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.26 ps=2.52} {sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27}}

test bench_methods-3.6 {a device line without a junction size fails} -body {
    device_sizes {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 w=0.65 l=0.15} Y
} -returnCodes error -result "device X0 has no ps"

test bench_methods-3.7 {a sweep without a crossing fails} -body {
    set path [file join $scratch flat_sweep.txt]
    write_text $path [join [list \
        " v-sweep i(vtop_source) i(vbottom_drain) i(vbottom_source)" \
        " 0.0 3e-14 0.0 0.0" " 0.1 2e-14 1e-15 1e-15" " 0.2 1e-14 2e-15 2e-15"] \n]
    stack_balance $path
} -returnCodes error -match glob -result "the stack currents do not cross in *"

test bench_methods-3.8 {a sweep crossing between points is interpolated} -body {
    set path [file join $scratch crossing_sweep.txt]
    write_text $path [join [list \
        " v-sweep i(vtop_source) i(vbottom_drain) i(vbottom_source)" \
        " 0.0 4e-15 0.0 0.0" " 0.1 3e-15 1e-15 1e-15" " 0.2 2e-15 4e-15 3e-15"] \n]
    set balance [stack_balance $path]
    lmap key {middle balance vgnd} {format %.4g [dict get $balance $key]}
} -result {0.15 2.5e-15 2e-15}

test bench_methods-3.9 {an OpenSTA log without a path fails} -body {
    read_arcs "section rise\nNo paths found.\nsection fall\nNo paths found.\nsection same\n"
} -returnCodes error -result "OpenSTA found no rise path to the output"

test bench_methods-3.10 {an OpenSTA log with a wrong-sense path counts it} -body {
    set path "   0.012085    0.194675    0.194675 ^ dut/Y (cvg_nand2_f_1)\n"
    set fall "   0.012085    0.214087    0.214087 v dut/Y (cvg_nand2_f_1)\n"
    dict get [read_arcs "section rise\n$path\nsection fall\n$fall\nsection same\nStartpoint: A\nNo paths found.\n"] same_edge
} -result 1

file delete -force $scratch
cleanupTests
