# FO4 bench figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
source [file join $root benches figures.tcl]

namespace eval fo4 {
    variable sides {cvg twin}
    variable edges {rise fall}
}

# Read the middle-stage timings that the deck wrote
#
# Each line is: side, data input, output edge, delay, input slew, output slew, in
# seconds. Returns a dict side -> input -> edge -> {delay slew_in slew_out}, and
# fails unless every side, input and edge appears exactly once.
proc fo4::timings {path inputs} {
    variable sides
    variable edges

    set result [dict create]
    foreach {number line} [figures::lines $path] {
        set where "[file tail $path] line $number"
        if {[llength $line] != 6} {
            error "$where: expected side, input, edge and three times, got \"$line\""
        }
        lassign $line side input edge delay slew_in slew_out
        if {$side ni $sides || $input ni $inputs || $edge ni $edges} {
            error "$where: unknown side, input or edge in \"$line\""
        }
        if {[dict exists $result $side $input $edge]} {
            error "$where: $side $input $edge appears twice"
        }
        set values {}
        foreach value [list $delay $slew_in $slew_out] {
            set seconds [figures::number $value $where]
            if {$seconds <= 0} {
                error "$where: time $value is not positive"
            }
            lappend values $seconds
        }
        dict set result $side $input $edge $values
    }
    foreach side $sides {
        foreach input $inputs {
            foreach edge $edges {
                if {![dict exists $result $side $input $edge]} {
                    error "[file tail $path]: no $side $input $edge timing"
                }
            }
        }
    }
    return $result
}

# Take the slowest rise and fall of each side over the data inputs
proc fo4::summarise {timings} {
    set result [dict create]
    foreach side {cvg twin} {
        foreach edge {rise fall} {
            set delays [dict create]
            dict for {input by_edge} [dict get $timings $side] {
                dict set delays $input [lindex [dict get $by_edge $edge] 0]
            }
            lassign [figures::greatest $delays] input delay
            dict set result $side $edge $delay
            dict set result $side ${edge}_input $input
        }
    }
    set tplh [dict get $result cvg rise]
    set tphl [dict get $result cvg fall]
    set kit_tplh [dict get $result twin rise]
    set kit_tphl [dict get $result twin fall]
    dict set result ratio [figures::ratio $tplh $tphl "tplh over tphl"]
    dict set result kit_ratio [figures::ratio [expr {$tplh + $tphl}] \
        [expr {$kit_tplh + $kit_tphl}] "mean delay over the kit twin's"]
    return $result
}

# Run the same deck again on both schematics
#
# The deck that signoff ran is taken as it is, with its models, corner and
# options; only its cell netlist is swapped for the hand-written CDL and the kit's
# SPICE.
proc fo4::schematic {folder cell twin} {
    global root env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set cdl [file join $root cells $cell $cell.cdl]

    set deck [figures::text [file join $folder run.sp]]
    set count [regsub -all -line {^\.include cells\.spice$} $deck {.include schematic_cells.spice} deck]
    if {$count != 1} {
        error "run.sp does not include cells.spice exactly once"
    }

    set work [file join $folder schematic]
    file delete -force $work
    file mkdir $work
    set channel [open [file join $work schematic_cells.spice] w]
    puts $channel "* schematics of $cell and $twin"
    puts $channel [join [figures::subcircuit [figures::text $cdl] $cell $cdl] \n]
    puts $channel [join [figures::subcircuit [figures::text $kit] $twin $kit] \n]
    close $channel
    set channel [open [file join $work run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$failed} {
        error "schematic run failed ($message); see [file join $work run.log]"
    }
    return [file join $work fo4.txt]
}

# Print the figures of one bench run
proc fo4::main {cell} {
    global env
    set folder [figures::folder]
    if {![info exists env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set inputs [cvg_cell $cell inputs]
    set twin [cvg_cell $cell twin]

    set reference [file join $figures::kit_folder $twin.spice]
    figures::extracted_twin $env(SIGNOFF_NETLIST) $cell $twin $reference
    puts "fo4: $cell and $twin are both extracted; $twin is $reference"
    set drawn [summarise [timings [file join $folder fo4.txt] $inputs]]
    set schematic [summarise [timings [schematic $folder $cell $twin] $inputs]]

    puts "fo4: slowest rise from [dict get $drawn cvg rise_input],\
        slowest fall from [dict get $drawn cvg fall_input]"
    figures::print tplh_ps [expr {[dict get $drawn cvg rise] * 1e12}]
    figures::print tphl_ps [expr {[dict get $drawn cvg fall] * 1e12}]
    figures::print ratio [dict get $drawn ratio]
    figures::print kit_tplh_ps [expr {[dict get $drawn twin rise] * 1e12}]
    figures::print kit_tphl_ps [expr {[dict get $drawn twin fall] * 1e12}]
    figures::print kit_ratio [dict get $drawn kit_ratio]
    figures::print schematic_ratio [dict get $schematic ratio]
    figures::print kit_ratio_schematic [dict get $schematic kit_ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/fo4.tcl CELL"
        exit 2
    }
    if {[catch {fo4::main [lindex $argv 0]} message]} {
        puts stderr "fo4: $message"
        exit 1
    }
}
