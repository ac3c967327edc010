# Waveform reader and measurements

namespace eval waveform {}

# Read a table that ngspice wrote with wrdata
#
# ngspice writes a header line of vector names (wr_vecnames) and, with
# wr_singlescale, one time column followed by the vectors. Every value must be a
# finite number and every row complete, so a truncated or garbled file fails here.
proc waveform::read {path names} {
    if {![file exists $path]} {
        error "no result file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time $names]
    if {[string tolower $header] ne [string tolower $expected]} {
        error "$path has columns \"$header\", expected \"$expected\""
    }

    set columns [llength $expected]
    for {set index 0} {$index < $columns} {incr index} {
        set column($index) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path line $number has [expr {[string is integer -strict $count] ? $count : "unreadable"}] values, expected $columns"
        }

        # Check the whole row at once; only digits, signs, points and exponents pass
        if {![regexp {^[-+0-9.eE\s]*$} $line] || [catch {::tcl::mathop::+ {*}$line} sum]
                || ![string is double -strict $sum] || [regexp -nocase {nan|inf} $sum]} {
            foreach value [regexp -all -inline {\S+} $line] {
                if {![regexp {^[-+0-9.eE]+$} $value] || ![string is double -strict $value]
                        || [regexp -nocase {nan|inf} [expr {double($value)}]]} {
                    error "$path line $number has \"$value\", which is not a number"
                }
            }
            error "$path line $number does not add up to a finite number"
        }
        set index 0
        foreach value $line {
            lappend column($index) $value
            incr index
        }
    }

    set result [dict create]
    set index 0
    foreach name $expected {
        dict set result $name $column($index)
        incr index
    }
    return $result
}

# Time at which a signal crosses a level in one direction
#
# The search starts at time after; the crossing is interpolated linearly between
# samples. A signal that never crosses is an error, never a zero.
proc waveform::crossing {times values level direction {after 0.0}} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not $direction"
    }
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $after} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set share [expr {($level - $previous_value) / double($value - $previous_value)}]
                set found [expr {$previous_time + $share * ($time - $previous_time)}]
                if {$found >= $after} {
                    return $found
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction crossing of [format %.4g $level] after [format %.4g $after] s"
}

# Value of a signal at one time, interpolated linearly
proc waveform::value_at {times values when} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "time [format %.4g $when] s lies outside the waveform"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $when} {
            if {$previous_time eq "" || $time == $previous_time} {
                return $value
            }
            set share [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Integral of a signal from one time to another, by the trapezoid rule
proc waveform::integral {times values from to} {
    if {$to <= $from} {
        error "integral from [format %.4g $from] s to [format %.4g $to] s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "integral from [format %.4g $from] s to [format %.4g $to] s leaves the waveform"
    }
    set total 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            if {$end > $start} {
                set left [value_between $previous_time $previous_value $time $value $start]
                set right [value_between $previous_time $previous_value $time $value $end]
                set total [expr {$total + 0.5 * ($left + $right) * ($end - $start)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# Linear interpolation inside one sample interval
proc waveform::value_between {time0 value0 time1 value1 when} {
    if {$time1 == $time0} {
        return $value0
    }
    return [expr {$value0 + ($when - $time0) / double($time1 - $time0) * ($value1 - $value0)}]
}
