# Bench post-script helpers

namespace eval figures {
    # Kit twins as signoff extract writes them for the benches
    variable kit_folder [file join [file dirname [file dirname [file normalize [info script]]]] build extracted]
}

# Read a number that ngspice printed, refusing anything but a finite value
proc figures::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Read the lines of a raw measurement file
proc figures::lines {path} {
    if {![file isfile $path]} {
        error "no measurement file $path"
    }
    set result {}
    set number 0
    set text [text $path]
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

# Return the lines of one subcircuit, from .subckt to .ends
proc figures::subcircuit {text name where} {
    set block {}
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {[llength $block] > 0 && $first eq ".subckt"} {
            error "no complete subcircuit $name in $where"
        }
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set block [list $line]
        } elseif {[llength $block] > 0} {
            lappend block $line
            if {$first eq ".ends"} {
                return $block
            }
        }
    }
    error "no complete subcircuit $name in $where"
}

# Return the device lines of one subcircuit
proc figures::devices {text name} {
    set result {}
    foreach line [subcircuit $text $name "the netlist"] {
        if {[string match -nocase x* [string trim $line]]} {
            lappend result [string trim $line]
        }
    }
    if {[llength $result] == 0} {
        error "subcircuit $name has no devices"
    }
    return $result
}

# Read the device lines among a subcircuit's lines, continuations joined
#
# Returns, for each line whose instance name starts with x, a dict of its index
# among the lines, the line, name, drain, gate, source, body, model and sizes
# (parameter names in lower case). An unreadable line fails.
proc figures::parse_devices {lines where} {
    set devices {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            if {[llength $words] < 6} {
                error "$where: cannot read device line \"$line\""
            }
            lassign $words name drain gate source body model
            set sizes [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    error "$where: cannot read \"$word\" in \"$line\""
                }
                dict set sizes [string tolower $key] $value
            }
            lappend devices [dict create index $index line $line name $name drain $drain gate $gate \
                source $source body $body model $model sizes $sizes]
        }
        incr index
    }
    return $devices
}

# Run one ngspice session in a run folder and check its log for errors
proc figures::ngspice {folder deck log} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set log [file join $folder $log]
    if {$failed} {
        error "ngspice failed on $deck ($message); see $log"
    }
    set text [text $log]
    foreach pattern {{(?i)\merror\M[^\n]*} {(?i)[^\n]*\mfailed\M[^\n]*}
            {(?i)timestep too small[^\n]*} {(?i)singular matrix[^\n]*}
            {(?i)no such vector[^\n]*}} {
        if {[regexp $pattern $text found]} {
            error "ngspice reported \"[string trim $found]\"; see $log"
        }
    }
}

# Read a whole file
proc figures::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tell whether a subcircuit carries junction areas, as an extracted netlist does
proc figures::extracted {text name} {
    foreach line [devices $text $name] {
        if {![regexp -nocase {\mad=} $line] || ![regexp -nocase {\mas=} $line]} {
            return 0
        }
    }
    return 1
}

# Fail unless the gated cell and its twin were netlisted the same way
proc figures::footing {netlist cell twin} {
    set text [text $netlist]
    set cell_extracted [extracted $text $cell]
    set twin_extracted [extracted $text $twin]
    if {$cell_extracted != $twin_extracted} {
        set form [expr {$twin_extracted ? "extracted" : "a schematic"}]
        error "the kit twin $twin is $form but $cell is not; compare both on one footing"
    }
    return $twin_extracted
}

# Fail unless both cells are extracted and the twin is the one signoff extract wrote
#
# signoff replaces a deck's own cells, so the run's netlist is the only place that
# shows which twin was simulated.
proc figures::extracted_twin {netlist cell twin reference} {
    if {![footing $netlist $cell $twin]} {
        error "$cell and $twin are schematics; the bench compares extracted netlists"
    }
    if {![file isfile $reference]} {
        error "no $reference; make extracts the kit twins"
    }
    foreach path [list $netlist $reference] {
        set lines {}
        foreach line [devices [text $path] $twin] {
            lappend lines [regexp -all -inline {\S+} $line]
        }
        lappend forms [lsort $lines]
    }
    if {[lindex $forms 0] ne [lindex $forms 1]} {
        error "the twin $twin in $netlist differs from $reference"
    }
}
