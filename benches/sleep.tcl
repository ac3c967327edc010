# Sleep bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root benches figures.tcl]

namespace eval sleep {
    # An input must sit this close to a rail, as a fraction of the supply
    variable settled 0.1
    variable currents {dut_vpwr dut_vpb dut_vgnd dut_vnb twin_vpwr twin_vpb twin_vgnd twin_vnb}
    variable vector_folder [file join $root tests cases vectors]
}

# Read the input bits of every vector from a committed vector set
proc sleep::vectors {path inputs} {
    foreach {number line} [figures::lines $path] {
        if {[regexp {^\*\s+vector\s+(.*)$} $line -> names]} {
            if {$names ne $inputs} {
                error "[file tail $path]: vectors of {$names}, expected {$inputs}"
            }
            set header 1
            set rows {}
            continue
        }
        if {[info exists header] && [regexp {^\*\s+(\d+)\s+([01 ]+)$} $line -> index bits]} {
            if {$index != [llength $rows] || [llength $bits] != [llength $inputs]} {
                error "[file tail $path] line $number: vector out of order or of the wrong width"
            }
            lappend rows $bits
        }
    }
    if {![info exists header] || [llength $rows] == 0} {
        error "[file tail $path]: no vectors"
    }
    return $rows
}

# Turn an input voltage into a bit, refusing one that is not at a rail
proc sleep::bit {voltage vdd where} {
    variable settled
    if {abs($voltage) <= $settled * $vdd} {
        return 0
    }
    if {abs($voltage - $vdd) <= $settled * $vdd} {
        return 1
    }
    error "$where: input at $voltage V is at neither rail"
}

# Read what the deck wrote: receiver swing per vector, mean currents, DC currents
#
# Returns a dict with windows (vector -> {min max}), mean (four source currents)
# and dc (vector -> dict of source currents and the receiver output). The inputs
# that the deck saw must be the committed vectors.
proc sleep::measurements {path rows vdd} {
    variable currents

    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    set windows [dict create]
    set dc [dict create]
    set mean {}
    foreach {number line} [figures::lines $path] {
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        switch -- $kind {
            window {
                if {[llength $words] != 4 + $width} {
                    error "$where: a window line needs the vector, two voltages and $width inputs"
                }
                set index [index [lindex $words 1] $count $where]
                if {[dict exists $windows $index]} {
                    error "$where: vector $index appears twice"
                }
                set low [figures::number [lindex $words 2] $where]
                set high [figures::number [lindex $words 3] $where]
                set bits {}
                foreach value [lrange $words 4 end] {
                    lappend bits [bit [figures::number $value $where] $vdd $where]
                }
                if {$bits ne [lindex $rows $index]} {
                    error "$where: vector $index had inputs {$bits}, the vector set gives\
                        {[lindex $rows $index]}"
                }
                dict set windows $index [list $low $high]
            }
            mean {
                if {[llength $words] != 5} {
                    error "$where: a mean line needs four currents"
                }
                if {[llength $mean] > 0} {
                    error "$where: a second mean line"
                }
                foreach value [lrange $words 1 end] {
                    lappend mean [figures::number $value $where]
                }
            }
            dc {
                if {[llength $words] != 3 + [llength $currents]} {
                    error "$where: a dc line needs the vector, [llength $currents] currents\
                        and the receiver output"
                }
                set index [index [lindex $words 1] $count $where]
                if {[dict exists $dc $index]} {
                    error "$where: vector $index appears twice"
                }
                set values [dict create]
                foreach name $currents value [lrange $words 2 end-1] {
                    dict set values $name [figures::number $value $where]
                }
                dict set values receiver [figures::number [lindex $words end] $where]
                dict set dc $index $values
            }
            default {
                error "$where: cannot read \"$line\""
            }
        }
    }
    if {[dict size $windows] != $count || [dict size $dc] != $count || [llength $mean] == 0} {
        error "[file tail $path]: [dict size $windows] windows, [dict size $dc] DC points and\
            [llength $mean] mean currents for $count vectors"
    }
    return [dict create windows $windows mean $mean dc $dc]
}

# Read a vector index
proc sleep::index {text count where} {
    if {![string is integer -strict $text] || $text < 0 || $text >= $count} {
        error "$where: \"$text\" is not a vector index below $count"
    }
    return $text
}

# Rail and VDD current ratios of one DC point, gated over twin
#
# The point is a dict of the eight source currents in ngspice's sign, where a source
# that feeds the circuit reads negative.
proc sleep::point_ratios {point kind where} {
    dict with point {}
    if {$kind eq "footer"} {
        set dut_rail $dut_vgnd
        set twin_rail $twin_vgnd
    } else {
        set dut_rail $dut_vpwr
        set twin_rail $twin_vpwr
    }
    return [list \
        [figures::ratio [expr {abs($dut_rail)}] [expr {abs($twin_rail)}] "rail current in $where"] \
        [figures::ratio [expr {abs($dut_vpwr + $dut_vpb)}] [expr {abs($twin_vpwr + $twin_vpb)}] \
            "VDD current in $where"]]
}

# Compute the sleep figures of a footer or header cell
#
# Currents follow ngspice's sign: a source that feeds the circuit reads negative.
# wrong counts vectors whose receiver output crossed half the supply toward the
# uncontrolled level, in the transient or at DC.
proc sleep::summarise {data kind vdd} {
    set half [expr {$vdd / 2.0}]
    set wrong 0
    dict for {index swing} [dict get $data windows] {
        lassign $swing low high
        set level [dict get $data dc $index receiver]
        if {$kind eq "footer"} {
            set bad [expr {$low < $half || $level < $half}]
        } else {
            set bad [expr {$high > $half || $level > $half}]
        }
        incr wrong $bad
    }

    lassign [dict get $data mean] dut_vpwr dut_vpb twin_vpwr twin_vpb
    set dut_mean [expr {-($dut_vpwr + $dut_vpb)}]
    set twin_mean [expr {-($twin_vpwr + $twin_vpb)}]

    set rail_ratios [dict create]
    set static_ratios [dict create]
    dict for {index point} [dict get $data dc] {
        lassign [point_ratios $point $kind "vector $index"] rail static
        dict set rail_ratios $index $rail
        dict set static_ratios $index $static
    }
    lassign [figures::greatest $rail_ratios] rail_vector rail_ratio
    lassign [figures::greatest $static_ratios] static_vector static_ratio

    return [dict create wrong $wrong \
        mean_ratio [figures::ratio $dut_mean $twin_mean "mean VDD current"] \
        dut_mean $dut_mean twin_mean $twin_mean \
        rail_ratio $rail_ratio rail_vector $rail_vector \
        static_ratio $static_ratio static_vector $static_vector]
}

# Print the figures of one bench run
proc sleep::main {cell} {
    global env
    variable vector_folder
    set folder [figures::folder]
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set vdd [figures::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    if {![info exists env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set twin [cvg_cell $cell twin]
    set reference [file join $figures::kit_folder $twin.spice]
    figures::extracted_twin $env(SIGNOFF_NETLIST) $cell $twin $reference
    puts "sleep: $cell and $twin are both extracted; $twin is $reference"
    set short [string range $cell 4 end]
    set rows [vectors [file join $vector_folder sleep_$short.sp] [cvg_cell $cell inputs]]
    set data [measurements [file join $folder sleep.txt] $rows $vdd]
    set result [summarise $data [cvg_cell $cell kind] $vdd]

    foreach {name vector} [list rail [dict get $result rail_vector] \
            static [dict get $result static_vector]] {
        puts "sleep: worst $name vector $vector, inputs {[lindex $rows $vector]}:\
            [dict get $data dc $vector]"
    }
    figures::print wrong [dict get $result wrong]
    figures::print mean_ratio [dict get $result mean_ratio]
    figures::print rail_ratio [dict get $result rail_ratio]
    figures::print static_ratio [dict get $result static_ratio]
    figures::print mean_na [expr {[dict get $result dut_mean] * 1e9}]
    figures::print kit_mean_na [expr {[dict get $result twin_mean] * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/sleep.tcl CELL"
        exit 2
    }
    if {[catch {sleep::main [lindex $argv 0]} message]} {
        puts stderr "sleep: $message"
        exit 1
    }
}
