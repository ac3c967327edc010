# Bench post-script helpers

namespace eval figures {}

# Read a number that ngspice printed, refusing anything but a finite value
proc figures::number {text where} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Read the lines of a raw measurement file
proc figures::lines {path} {
    if {![file isfile $path]} {
        error "no measurement file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend result $number $line
        }
    }
    return $result
}

# Give the greatest value of a dict and its key; the first key wins a tie
proc figures::greatest {values} {
    if {[dict size $values] == 0} {
        error "nothing to take the greatest of"
    }
    set best_key ""
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > $best} {
            set best $value
            set best_key $key
        }
    }
    return [list $best_key $best]
}

# Divide, refusing a divisor that is not positive
proc figures::ratio {numerator denominator what} {
    if {$denominator <= 0} {
        error "$what: the kit twin's value $denominator is not positive"
    }
    return [expr {double($numerator) / $denominator}]
}

# Print one figure the way signoff reads it
proc figures::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Name the run folder, or fail outside a bench run
proc figures::folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name the run folder"
    }
    return $env(SIGNOFF_DIR)
}
