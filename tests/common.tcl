# Shared test helpers

package require tcltest
package require fileutil
namespace import ::tcltest::*
configure -verbose {pass skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Make a scratch folder outside the repository
proc scratch_folder {name} {
    set folder [file join [fileutil::tempdir] cvg_tests_[pid]_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a Tcl script of the project
#
# Returns the exit code and the merged output, so a test can check both.
proc run_script {script args} {
    global root
    set command [list [info nameofexecutable] [file join $root $script] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

# Keep the exit code and what a script printed, without Tcl's note on the exit code
proc printed {result} {
    lassign $result code output
    return [list $code [regsub {\n?child process exited abnormally$} $output ""]]
}

# Keep the exit code and the first line of a script's output
proc first_line {result} {
    lassign $result code message
    return [list $code [lindex [split $message \n] 0]]
}

# Read a whole file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Find an external tool
proc have_tool {name} {
    return [expr {[auto_execok $name] ne ""}]
}

# Return the error message of a script, failing when the script succeeds
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error; returned a result"
    }
    return $message
}

# Fill a template from the test's own cases and write it
proc write_template {template values path} {
    global templates
    set text [string map $values [read_text [file join $templates $template]]]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        error "$template: $left has no value"
    }
    write_text $path $text
    return $path
}

# Fail unless a tool is on PATH
proc require_tool {name} {
    unset -nocomplain ::auto_execs($name)
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
}

# Run one ngspice session in the deck's folder and return its output
proc run_ngspice {deck} {
    require_tool ngspice
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $log"
    }
    foreach pattern {{(?i)\merror\M[^\n]*} {(?i)[^\n]*\mfailed\M[^\n]*}
            {(?i)timestep too small[^\n]*} {(?i)singular matrix[^\n]*}} {
        if {[regexp $pattern $log found]} {
            error "ngspice reported \"[string trim $found]\" on $deck"
        }
    }
    return $log
}

# Read the lines "figure NAME VALUE" that a deck printed
proc read_figures {log names} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*figure\s+(\w+)\s*(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "unparsable ngspice line \"[string trim $line]\""
        }
        if {[dict exists $figures $name]} {
            error "figure $name appears twice in the ngspice output"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in the ngspice output"
        }
    }
    return $figures
}

# Run one bench of signoff sim at one corner and return its run folder
#
# signoff sim exits non-zero when a binding row is missed. Such a run still prints
# its figures, so it is taken when it missed a row and reported no error.
proc signoff_sim {configuration bench corner out} {
    global root
    require_tool signoff
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim $configuration $bench --corner $corner --out $out 2>@1} message]
    cd $here
    if {$failed && (![regexp -line {^row \S+, missed: } $message]
            || [regexp -nocase {\m(error|failed|crash\w*|time-?out|timed out)\M} $message])} {
        error "signoff sim of $bench at $corner failed: $message"
    }
    return [file join $out spec $bench $corner]
}

# Read the name = value figures that a bench's post script printed in its run folder
proc post_figures {folder} {
    set result [dict create]
    foreach line [split [read_text [file join $folder post.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Find the one Liberty group of a name and first argument
proc only_group {group keyword name where} {
    set found [liberty_read::children $group $keyword $name]
    if {[llength $found] != 1} {
        error "$where has [llength $found] $keyword groups named $name, expected 1"
    }
    return [lindex $found 0]
}

# List the cells of cells/cells.tcl that have a layout, in table order
proc drawn_cells {} {
    global root cvg_cells
    set drawn {}
    foreach cell [dict keys $cvg_cells] {
        if {[file exists [file join $root cells $cell $cell.mag]]} {
            lappend drawn $cell
        }
    }
    return $drawn
}

# Write a Verilog netlist of one cell with every pin on a port
proc cell_netlist {cell path} {
    set inputs [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep]]
    set output [cvg_cell $cell output]
    set pins [concat $inputs $output]
    write_text $path [join [list \
        "module cell_top ([join $pins {, }]);" \
        "    input [join $inputs {, }];" \
        "    output $output;" \
        "    $cell dut ([join [lmap pin $pins {string cat .$pin ($pin)}] {, }]);" \
        "endmodule" ""] \n]
    return $path
}
