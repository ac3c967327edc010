# Cell source check

namespace eval check_cell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    variable length 0.15
    variable least_width 0.42
    variable tolerance 1e-9
}

# Join continuation lines
#
# Returns pairs of first line number and logical line, so that messages point at the
# line where a device begins.
proc check_cell::logical_lines {text path} {
    set result {}
    set number 0
    set current ""
    set start 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {$start == 0} {
                error "$path line $number: continuation line with nothing to continue"
            }
            append current " " [string range $line 1 end]
            continue
        }
        if {$start != 0} {
            lappend result $start $current
        }
        set current $line
        set start $number
    }
    if {$start != 0} {
        lappend result $start $current
    }
    return $result
}

# Check one device line
#
# A header cell may slow its pull-down with a longer nfet channel; every other
# device keeps the least length.
proc check_cell::device {words where kind} {
    variable models
    variable length
    variable least_width
    variable tolerance

    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                error "$where: cannot parse parameter \"$word\""
            }
            dict set parameters [string tolower $key] $value
        } else {
            if {[dict size $parameters] > 0} {
                error "$where: cannot parse \"$word\" after the parameters"
            }
            lappend positional $word
        }
    }
    if {[llength $positional] != 5} {
        error "$where: cannot parse device, expected four terminals and a model"
    }
    set model [lindex $positional end]
    if {$model ni $models} {
        error "$where: model $model is not one of [join $models {, }]"
    }

    # Check length and width in um
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: device has no $key"
        }
        set value [dict get $parameters $key]
        if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]} {
            error "$where: cannot parse $key=$value (plain number in um expected)"
        }
    }
    scan [dict get $parameters l] %f l
    scan [dict get $parameters w] %f w
    if {$kind eq "header" && $model eq "sky130_fd_pr__nfet_01v8"} {
        if {$l < $length - $tolerance} {
            error "$where: l=$l is below $length"
        }
    } elseif {abs($l - $length) > $tolerance} {
        error "$where: l=$l, only l=$length is allowed"
    }
    if {$w < $least_width - $tolerance} {
        error "$where: w=$w is below $least_width"
    }
}

# Check a schematic netlist against the cell table
proc check_cell::netlist {cell path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set inside ""
    set found 0
    set devices 0
    foreach {number line} [logical_lines $text $path] {
        set where "$path line $number"
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$inside ne ""} {
                    error "$where: .subckt inside .subckt $inside"
                }
                set inside [lindex $words 1]
                if {$inside eq ""} {
                    error "$where: cannot parse .subckt without a name"
                }
                if {$inside eq $cell} {
                    incr found
                    set ports [lrange $words 2 end]
                    set expected [cvg_ports $cell]
                    if {$ports ne $expected} {
                        error "$where: ports \"$ports\" differ from cells.tcl \"$expected\""
                    }
                }
            }
            .ends {
                if {$inside eq ""} {
                    error "$where: .ends without .subckt"
                }
                set inside ""
            }
            .end {
            }
            x* - m* {
                if {$inside eq ""} {
                    error "$where: device outside a .subckt"
                }
                device $words $where [cvg_cell $cell kind]
                incr devices
            }
            default {
                error "$where: cannot parse line \"[string trim $line]\""
            }
        }
    }
    if {$inside ne ""} {
        error "$path: .subckt $inside has no .ends"
    }
    if {$found == 0} {
        error "$path: no .subckt $cell"
    }
    if {$found > 1} {
        error "$path: more than one .subckt $cell"
    }
    return $devices
}

# Check one cell
proc check_cell::check {cell {directory cells}} {
    variable root
    set table [file join $root cells cells.tcl]
    uplevel #0 [list source $table]
    if {![dict exists $::cvg_cells $cell]} {
        error "unknown cell (not in $table)"
    }
    set layout [file join $directory $cell $cell.mag]
    set schematic [file join $directory $cell $cell.cdl]
    foreach path [list $layout $schematic] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    return [netlist $cell $schematic]
}

# Run from the command line
proc check_cell::main {argv} {
    set directory cells
    if {[lindex $argv 0] eq "-cells"} {
        set directory [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/check_cell.tcl ?-cells DIR? CELL"
        exit 2
    }
    set cell [lindex $argv 0]
    if {[catch {check $cell $directory} result]} {
        puts stderr "check_cell: $cell: $result"
        exit 1
    }
    puts "check_cell: $cell ok ($result devices)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    check_cell::main $::argv
}
