# Waveform reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char waveform.tcl]

set folder [file join $cases char]
set names {v(a) v(y)}

# Return the error message of a script, failing when the script succeeds
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error; returned \"$message\""
    }
    return $message
}

# Format numbers for comparison
proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

test waveform-1.1 {a good file gives one list per column} -body {
    set data [waveform::read [file join $folder wave_good.txt] $names]
    list [dict keys $data] [rounded [dict get $data time]] [rounded [dict get $data v(y)]]
} -result {{time v(a) v(y)} {0 1e-10 2e-10 3e-10} {1.8 1.8 0.9 0}}

test waveform-1.2 {a header and two rows are enough} -body {
    set data [waveform::read [file join $folder wave_least.txt] $names]
    rounded [dict get $data v(a)]
} -result {0 1.8}

# Check every bad file fails and names it
foreach {number name label pattern} {
    3 wave_missing.txt {a missing file} {*no result file*}
    4 wave_short.txt {a header and one row} {*too few*}
    5 wave_truncated.txt {a truncated last row} {*line 5 has 2 values*}
    6 wave_header.txt {a header with wrong columns} {*columns*v(z)*}
    7 wave_nan.txt {a NaN value} {*NaN*not a number*}
    8 wave_inf.txt {an inf value} {*inf*not a number*}
    9 wave_overflow.txt {a value beyond the range of a double} {*1.000000000e+400*}
    10 wave_quoted.txt {a quoted value} {*9.0e-01*}
} {
    test waveform-1.$number "$label fails" -body {
        set path [file join $folder $name]
        set message [failure {waveform::read $path $names}]
        list [string match "*$path*" $message] [string match $pattern $message]
    } -result {1 1}
}

test waveform-2.1 {a rising crossing is interpolated} -body {
    waveform::crossing {0 1 2 3} {0 0 2 2} 0.5 rise
} -result 1.25

test waveform-2.2 {a falling crossing is interpolated} -body {
    waveform::crossing {0 1 2 3} {2 2 0 0} 0.5 fall
} -result 1.75

test waveform-2.3 {a rising signal has no falling crossing} -body {
    waveform::crossing {0 1 2 3} {0 0 2 2} 0.5 fall
} -returnCodes error -match glob -result {no fall crossing*}

test waveform-2.4 {a signal that stays below the level never crosses} -body {
    waveform::crossing {0 1 2 3} {0 0.4 0.49 0.3} 0.5 rise
} -returnCodes error -match glob -result {no rise crossing*}

test waveform-2.5 {after skips an earlier crossing} -body {
    set times {0 1 2 3}
    set values {0 2 0 2}
    list [waveform::crossing $times $values 1 rise] [waveform::crossing $times $values 1 rise 1.0] \
        [waveform::crossing $times $values 1 rise 0.6]
} -result {0.5 2.5 2.5}

test waveform-2.6 {a crossing exactly at after is kept} -body {
    list [waveform::crossing {0 1 2 3} {0 2 0 2} 1 rise 0.5] \
        [waveform::crossing {0 1 2 3} {0 2 0 2} 1 rise 0.5000001]
} -result {0.5 2.5}

test waveform-2.7 {a level exactly at a sample crosses at that sample} -body {
    list [waveform::crossing {0 1 2} {0 1 2} 1 rise] [waveform::crossing {0 1 2} {2 1 0} 1 fall] \
        [waveform::crossing {0 1 2 3} {0 1 1 2} 1 rise]
} -result {1.0 1.0 1.0}

test waveform-2.8 {a crossing in nanoseconds} -body {
    set data [waveform::read [file join $folder wave_good.txt] $names]
    set times [dict get $data time]
    format %.6g [waveform::crossing $times [dict get $data v(y)] 1.35 fall]
} -result 1.5e-10

test waveform-2.10 {a signal that starts on the level and leaves it has not crossed it} -body {
    waveform::crossing {0 1 2} {0.9 0.9 0.0} 0.9 fall
} -returnCodes error -result {no fall crossing of 0.9 after 0 s}

test waveform-2.9 {an unknown direction fails} -body {
    waveform::crossing {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

set ramp_times {0 1 2 3 4}
set ramp_values {0 1 2 3 4}

test waveform-3.1 {the integral of a ramp over the waveform} -body {
    waveform::integral $ramp_times $ramp_values 0 4
} -result 8.0

test waveform-3.2 {partial intervals at both ends} -body {
    list [waveform::integral $ramp_times $ramp_values 0.5 2.5] \
        [waveform::integral $ramp_times $ramp_values 1.25 1.75]
} -result {3.0 0.75}

test waveform-3.3 {an empty window fails} -body {
    list [catch {waveform::integral $ramp_times $ramp_values 2 2}] \
        [catch {waveform::integral $ramp_times $ramp_values 3 2}]
} -result {1 1}

test waveform-3.4 {a window just past either end fails} -body {
    list [catch {waveform::integral $ramp_times $ramp_values -0.001 2}] \
        [catch {waveform::integral $ramp_times $ramp_values 2 4.001}]
} -result {1 1}

test waveform-4.1 {value_at interpolates inside the waveform} -body {
    rounded [lmap when {1.5 1 0 2 0.25} {waveform::value_at {0 1 2} {0 10 20} $when}]
} -result {15 10 0 20 2.5}

test waveform-4.2 {value_at outside the waveform fails} -body {
    list [catch {waveform::value_at {0 1 2} {0 10 20} -0.001}] \
        [catch {waveform::value_at {0 1 2} {0 10 20} 2.001}]
} -result {1 1}

cleanupTests
