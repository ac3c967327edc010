# Unit test runner

set folder [file dirname [file normalize [info script]]]
set started [clock milliseconds]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    set file_started [clock milliseconds]
    puts "==== $name"
    flush stdout

    # Run each file in its own interpreter and echo its progress
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
    }
    set crashed [catch {close $channel}]
    puts [format "==== %s took %.1f s" $name [expr {([clock milliseconds] - $file_started) / 1000.0}]]

    # Count a file without a summary as one failure
    if {$summary eq ""} {
        puts "==== $name stopped before its summary"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail

    # Count a skip as a failure, because a missing tool or file must never pass
    if {$skip > 0} {
        puts "==== $name skipped $skip tests, counted as failures"
        incr failed $skip
    }
    if {$crashed && $fail == 0} {
        puts "==== $name exited with an error"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$skipped skipped (counted as failed)"
}
puts [format "unit tests took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
