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
