# Arc tables at the external load

package require json
package require fileutil

namespace eval arcs_at_load {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh scripts/arcs_at_load.tcl ?-out FOLDER? ?-lib FOLDER? ?-run FOLDER?"
    variable share 0.05
    variable least 2e-12
    variable libraries [dict create]
}

source [file join $arcs_at_load::root char liberty_read.tcl]
source [file join $arcs_at_load::root char waveform.tcl]
source [file join $arcs_at_load::root benches wakeup.tcl]

# Read a SPICE number with its scale suffix
proc arcs_at_load::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa tail]} {
        error "\"$text\" is not a number"
    }
    set tail [string tolower $tail]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string match meg* $tail]} {
        set scale 1e6
    } elseif {[string match mil* $tail]} {
        set scale 25.4e-6
    } elseif {[dict exists $scales [string index $tail 0]]} {
        set scale [dict get $scales [string index $tail 0]]
    } else {
        set scale 1.0
    }
    return [expr {double($mantissa) * $scale}]
}

# Check a figure of a report text
proc arcs_at_load::figure {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Whether a value rounds to a figure printed with four significant digits
proc arcs_at_load::rounds_to {value figure} {
    if {$figure == 0} {
        return [expr {$value == 0}]
    }
    set unit [expr {10.0 ** (floor(log10(abs($figure))) - 3)}]
    return [expr {abs($value - $figure) <= 0.5 * $unit * (1.0 + 1e-9)}]
}

# Split an item's name and text into its arc and figures
proc arcs_at_load::parse_item {name text} {
    if {![regexp {^([^/]+)/([^/]+)/(delay|slew)/([^/@-]+)-([^/@]+)(?:@([^/]+))?/(rise|fall)$} \
            $name -> cell corner kind pin output when edge]} {
        error "cannot parse the item name"
    }
    if {![regexp {^the table gives (\S+) ps at slew (\S+) ps \(a straight ramp\), load (\S+) fF(?:, \S+ starting at \S+ V)?; ngspice } \
            $text -> table slew load]} {
        error "cannot parse the item text \"$text\""
    }
    return [dict create cell $cell corner $corner kind $kind pin $pin output $output \
        when $when edge $edge \
        table_figure [figure $table "table figure"] \
        slew_figure [figure $slew "slew"] \
        load_figure [figure $load "load"]]
}

# Read the delay and slew items of the arcs check
proc arcs_at_load::report_items {out} {
    set path [file join $out report.json]
    if {![file readable $path]} {
        error "$path is missing; run signoff run signoff/cvg.toml --only liberty,arcs,logic first"
    }
    if {[catch {json::json2dict [fileutil::cat $path]} report]} {
        error "$path is not JSON: $report"
    }
    if {[catch {dict get $report checks arcs} arcs]} {
        error "$path has no arcs section"
    }
    if {[catch {dict get $arcs items} items]} {
        error "$path has no items in its arcs section"
    }
    set result {}
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item text} text]} {
            error "$path has an arcs item without a name or text: $item"
        }
        if {[lindex [split $name /] 2] in {delay slew}} {
            lappend result [dict create name $name text $text]
        }
    }
    if {[llength $result] == 0} {
        error "$path has no delay or slew items in its arcs section"
    }
    return $result
}

# Find the Liberty file of a corner by its operating conditions
proc arcs_at_load::library {folder corner} {
    variable libraries
    if {![dict exists $libraries $folder]} {
        if {![file isdirectory $folder]} {
            error "Liberty folder $folder is missing"
        }
        set found [dict create]
        foreach path [lsort [glob -nocomplain -directory $folder *.lib]] {
            set group [liberty_read::read $path]
            set attributes [lindex $group 2]
            if {[dict exists $attributes default_operating_conditions]} {
                set name [dict get $attributes default_operating_conditions]
                if {[dict exists $found $name]} {
                    error "$path and [lindex [dict get $found $name] 0] both have the operating conditions $name"
                }
                dict set found $name [list $path $group]
            }
        }
        dict set libraries $folder $found
    }
    set found [dict get $libraries $folder]
    if {![dict exists $found $corner]} {
        error "no Liberty file in $folder has the operating conditions $corner"
    }
    return [dict get $found $corner]
}

# Read the units and thresholds of a library header
proc arcs_at_load::header {group path} {
    set attributes [lindex $group 2]
    set result [dict create]
    if {![dict exists $attributes time_unit]
            || ![regexp {^([0-9.]+)\s*(ps|ns|us)$} [dict get $attributes time_unit] -> number unit]} {
        error "$path has no time_unit in ps, ns or us"
    }
    dict set result time [expr {$number * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    if {![dict exists $attributes capacitive_load_unit]} {
        error "$path has no capacitive_load_unit"
    }
    lassign [dict get $attributes capacitive_load_unit] number unit
    set unit [string tolower $unit]
    if {![string is double -strict $number] || $unit ni {ff pf}} {
        error "$path has a capacitive_load_unit in neither ff nor pf"
    }
    dict set result capacitance [expr {$number * [dict get {ff 1e-15 pf 1e-12} $unit]}]
    foreach name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct
            slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            if {![dict exists $attributes ${name}_$edge]} {
                error "$path has no ${name}_$edge"
            }
            dict set result ${name}_$edge [expr {[dict get $attributes ${name}_$edge] / 100.0}]
        }
    }
    return $result
}

# Find an item's table, output pin and thresholds in its Liberty file
#
# Disable arcs are left out, because signoff does not simulate them and their
# delay tables would otherwise stand beside the enable arc of the same pin and when.
proc arcs_at_load::arc_table {item folder} {
    set cell [dict get $item cell]
    set output [dict get $item output]
    lassign [library $folder [dict get $item corner]] path group
    set result [header $group $path]
    dict set result path $path

    set cells [liberty_read::children $group cell $cell]
    if {[llength $cells] != 1} {
        error "$path has no cell $cell"
    }
    set pins [liberty_read::children [lindex $cells 0] pin $output]
    if {[llength $pins] != 1} {
        error "$path has no pin $output in $cell"
    }
    set attributes [lindex $pins 0 2]
    if {![dict exists $attributes three_state]} {
        error "$output of $cell has no three_state, so its tables index the external load and are not judged here"
    }
    if {![dict exists $attributes capacitance]} {
        error "$output of $cell has no capacitance in $path"
    }
    dict set result pin_capacitance [expr {[figure [dict get $attributes capacitance] capacitance]
        * [dict get $result capacitance]}]

    # List the inputs in Liberty order
    set inputs {}
    foreach pin [liberty_read::children [lindex $cells 0] pin] {
        set pin_attributes [lindex $pin 2]
        if {[dict exists $pin_attributes direction] && [dict get $pin_attributes direction] eq "input"} {
            lappend inputs [lindex $pin 1 0]
        }
    }
    if {[dict get $item pin] ni $inputs} {
        error "[dict get $item pin] is not an input of $cell in $path"
    }
    dict set result inputs $inputs

    # Pick the timing group with the item's table
    set name [expr {[dict get $item kind] eq "delay" ? "cell_[dict get $item edge]"
        : "[dict get $item edge]_transition"}]
    set tables {}
    set types {}
    foreach timing [liberty_read::children [lindex $pins 0] timing] {
        set timing_attributes [lindex $timing 2]
        set when ""
        if {[dict exists $timing_attributes when]} {
            set when [dict get $timing_attributes when]
        }
        if {![dict exists $timing_attributes related_pin]
                || [dict get $timing_attributes related_pin] ne [dict get $item pin]
                || $when ne [dict get $item when]
                || ([dict exists $timing_attributes timing_type]
                    && [dict get $timing_attributes timing_type] eq "three_state_disable")} {
            continue
        }
        foreach table [liberty_read::children $timing $name] {
            if {[dict exists [lindex $table 2] index_2]} {
                lappend tables $table
                lappend types [expr {[dict exists $timing_attributes timing_type]
                    ? [dict get $timing_attributes timing_type] : "combinational"}]
            }
        }
    }
    set arc "[dict get $item pin] to $output when \"[dict get $item when]\""
    if {[llength $tables] == 0} {
        error "$cell in $path has no $name table from $arc"
    }
    if {[llength $tables] > 1} {
        error "$cell in $path has [llength $tables] $name tables from $arc"
    }
    set table [liberty_read::table [lindex $tables 0] "$name from $arc in $path"]
    dict set result table $name
    dict set result type [lindex $types 0]
    set result [dict merge $result $table]
    return $result
}

# Index of the one axis value that rounds to a figure
proc arcs_at_load::grid_index {axis scale figure what} {
    set found {}
    set index 0
    foreach value $axis {
        if {[rounds_to [expr {$value * $scale}] $figure]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $what round to [format %.4g $figure]"
    }
    return [lindex $found 0]
}

# Find an item's grid point and table value
proc arcs_at_load::prepare {item folder} {
    set item [dict merge $item [parse_item [dict get $item name] [dict get $item text]]]
    set item [dict merge $item [arc_table $item $folder]]
    set picoseconds [expr {[dict get $item time] / 1e-12}]
    set femtofarads [expr {[dict get $item capacitance] / 1e-15}]
    set row [grid_index [dict get $item slews] $picoseconds [dict get $item slew_figure] \
        "index_1 in ps"]
    set column [grid_index [dict get $item loads] $femtofarads [dict get $item load_figure] \
        "index_2 in fF"]
    set value [lindex [dict get $item rows] $row $column]
    if {![rounds_to [expr {$value * $picoseconds}] [dict get $item table_figure]]} {
        error [format "stale report: it gives %.4g ps, %s %.4g ps" [dict get $item table_figure] \
            [file tail [dict get $item path]] [expr {$value * $picoseconds}]]
    }
    dict set item row $row
    dict set item column $column
    dict set item table_value [expr {$value * [dict get $item time]}]
    dict set item slew [expr {[lindex [dict get $item slews] $row] * [dict get $item time]}]
    dict set item load [expr {[lindex [dict get $item loads] $column] * [dict get $item capacitance]}]
    dict set item external [expr {[dict get $item load] - [dict get $item pin_capacitance]}]
    if {[dict get $item external] <= 0} {
        error "the load [format %.4g [expr {[dict get $item load] / 1e-15}]] fF is no larger than the pin's own capacitance"
    }
    return $item
}

# Numbers of a pwl list
proc arcs_at_load::pwl_points {text where} {
    set points {}
    foreach word [regexp -all -inline {[^\s,]+} $text] {
        lappend points [spice_number $word]
    }
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "$where: pwl has [llength $points] numbers"
    }
    set previous -Inf
    foreach {time value} $points {
        if {$time < $previous} {
            error "$where: pwl times go back"
        }
        set previous $time
    }
    return $points
}

# Read a signoff deck and follow its sources and loads from run to run
#
# alter lines carry over to every later run, so each run keeps a copy of every pwl
# and element value in force at its tran line, and the lines that set its loads.
proc arcs_at_load::read_deck {path} {
    if {![file readable $path]} {
        error "deck $path is missing"
    }
    set lines [split [fileutil::cat $path] \n]
    set name [file tail $path]

    # Join the netlist's continuation lines
    set logical {}
    set control -1
    set number 0
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control $number
            break
        }
        if {[string index $line 0] eq "+" && [llength $logical] > 0} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    if {$control < 0} {
        error "$name has no .control section"
    }

    # Read supply, sources and capacitors outside subcircuits
    set vdd ""
    set sources [dict create]
    set nodes [dict create]
    set elements [dict create]
    set capacitors [dict create]
    set inside 0
    foreach line $logical {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        } elseif {$inside} {
            continue
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=\s*\{?([^\s\}]+)\}?} $line -> value]} {
            set vdd [spice_number $value]
        } elseif {[regexp -nocase {^(v\S*)\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)\s*$} $line -> source plus minus text]} {
            set source [string tolower $source]
            dict set sources $source [pwl_points $text "$name $source"]
            if {$minus eq "0"} {
                dict set nodes [string tolower $plus] $source
            }
        } elseif {[regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> element first second value]} {
            set element [string tolower $element]
            dict set elements $element [spice_number $value]
            dict set capacitors $element [string tolower [list $first $second]]
        }
    }
    if {$vdd eq ""} {
        error "$name has no .param vdd"
    }

    # Follow the control section run by run
    set initial $elements
    set runs {}
    set load_lines [dict create]
    for {set index $control} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        set where "$name line [expr {$index + 1}]"
        if {[regexp -nocase {^\.endc\M} $line]} {
            break
        }
        if {[regexp -nocase {^alter\s+@([^\s\[]+)\[pwl\]\s*=\s*\[(.*)\]\s*$} $line -> source text]} {
            set source [string tolower $source]
            if {![dict exists $sources $source]} {
                error "$where alters $source, which has no pwl"
            }
            dict set sources $source [pwl_points $text $where]
        } elseif {[regexp -nocase {^alter\s+([^@\s=]+)\s*=\s*(\S+)$} $line -> element value]} {
            set element [string tolower $element]
            set value [spice_number $value]
            dict set elements $element $value
            dict set load_lines $index [list $element $value]
        } elseif {[regexp -nocase {^alter\M} $line]} {
            error "$where: cannot follow \"$line\""
        } elseif {[regexp -nocase {^tran\s+(.*)$} $line -> text]} {
            set words [regexp -all -inline {\S+} [regsub -nocase {\muic\M} $text ""]]
            if {[llength $words] < 2} {
                error "$where: tran without a stop time"
            }
            set start 0.0
            if {[llength $words] > 2} {
                set start [spice_number [lindex $words 2]]
            }
            lappend runs [dict create number [llength $runs] line $index \
                start $start stop [spice_number [lindex $words 1]] \
                sources $sources elements $elements load_lines $load_lines \
                file "" vectors {}]
            set load_lines [dict create]
        } elseif {[regexp -nocase {^wrdata\s+(\S+)\s+(.*)$} $line -> file text]} {
            if {[llength $runs] == 0} {
                error "$where: wrdata before any tran"
            }
            if {[dict get [lindex $runs end] file] ne ""} {
                error "$where: a second wrdata for one run"
            }
            set vectors [string tolower [regexp -all -inline {\S+} $text]]
            lset runs end [dict replace [lindex $runs end] file $file vectors $vectors]
        }
    }
    return [dict create path $path name $name lines $lines vdd $vdd nodes $nodes \
        capacitors $capacitors initial $initial runs $runs]
}

# Value of a pwl at a time
proc arcs_at_load::pwl_value {points time} {
    return [waveform::value_at [lmap {at value} $points {set at}] [lmap {at value} $points {set value}] $time]
}

# Segments of a pwl that change its value within a window
proc arcs_at_load::pwl_edges {points start stop} {
    set result {}
    set count [expr {[llength $points] / 2}]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lrange $points [expr {2 * $index - 2}] [expr {2 * $index + 1}]] \
            first_time first_value second_time second_value
        if {$first_value != $second_value && $second_time > $start && $first_time < $stop} {
            lappend result [list $first_time $second_time $first_value $second_value]
        }
    }
    return $result
}

# Logic level of a voltage, or empty between the rails
proc arcs_at_load::level {value vdd} {
    if {abs($value) <= 0.05 * $vdd} {
        return 0
    }
    if {abs($value - $vdd) <= 0.05 * $vdd} {
        return 1
    }
    return ""
}

# Evaluate a Liberty when for a state of the side inputs
proc arcs_at_load::holds {when state} {
    if {$when eq ""} {
        return 1
    }
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $when] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $state $token]} {
                error "when \"$when\" names $token, which is no side input"
            }
            append text [dict get $state $token]
        } elseif {$token in {& *}} {
            append text " && "
        } elseif {$token in {| +}} {
            append text " || "
        } elseif {$token in {! ^ ( )}} {
            append text $token
        } else {
            error "cannot read \"$token\" in when \"$when\""
        }
    }
    return [expr $text]
}

# Capacitor that loads an output node
proc arcs_at_load::load_element {deck output} {
    set node [string tolower $output]
    set found {}
    dict for {element nodes} [dict get $deck capacitors] {
        if {[lsort $nodes] eq [lsort [list 0 $node]]} {
            lappend found $element
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $deck name] has [llength $found] capacitors from $node to ground"
    }
    return [lindex $found 0]
}

# Runs of a deck that drive an item's arc at its grid point
#
# The output's direction is left to the waveform, because an enable arc's sense
# says little about which input edge moves the output.
proc arcs_at_load::candidates {deck item} {
    set vdd [dict get $deck vdd]
    set nodes [dict get $deck nodes]
    set element [load_element $deck [dict get $item output]]
    foreach pin [dict get $item inputs] {
        if {![dict exists $nodes [string tolower $pin]]} {
            error "[dict get $deck name] has no pwl source on [string tolower $pin]"
        }
    }
    set related [dict get $nodes [string tolower [dict get $item pin]]]
    set load [dict get $item load]
    set slew [dict get $item slew]

    set result {}
    foreach run [dict get $deck runs] {
        set start [dict get $run start]
        set stop [dict get $run stop]
        if {![dict exists $run elements $element]
                || abs([dict get $run elements $element] - $load) > 1e-4 * $load} {
            continue
        }

        # Check the one input edge of the window
        set edges [pwl_edges [dict get $run sources $related] $start $stop]
        if {[llength $edges] != 1} {
            continue
        }
        lassign [lindex $edges 0] first_time second_time first_value second_value
        set from [level $first_value $vdd]
        set to [level $second_value $vdd]
        if {$from eq "" || $to eq "" || $from == $to || $first_time < $start || $second_time > $stop} {
            continue
        }
        set direction [expr {$to ? "rise" : "fall"}]
        set swing [expr {[dict get $item slew_upper_threshold_pct_$direction]
            - [dict get $item slew_lower_threshold_pct_$direction]}]
        if {abs(($second_time - $first_time) * $swing - $slew) > 1e-4 * $slew} {
            continue
        }

        # Check the side inputs
        set state [dict create]
        set steady 1
        foreach pin [dict get $item inputs] {
            if {$pin eq [dict get $item pin]} {
                continue
            }
            set points [dict get $run sources [dict get $nodes [string tolower $pin]]]
            set value [level [pwl_value $points $start] $vdd]
            if {$value eq "" || [llength [pwl_edges $points $start $stop]] > 0} {
                set steady 0
                break
            }
            dict set state $pin $value
        }
        if {!$steady || ![holds [dict get $item when] $state]} {
            continue
        }
        lappend result [dict create deck [dict get $deck name] run [dict get $run number] \
            file [dict get $run file] vectors [dict get $run vectors] element $element \
            edge [lindex $edges 0] direction $direction from $from state $state]
    }
    return $result
}

# Write a deck's copy with some runs' loads lowered
#
# Every other line is kept. Where a lowered run has no load line of its own, one is
# placed before its tran, and the next run gets its own value back the same way.
proc arcs_at_load::write_copy {deck lowered path} {
    set tran_lines [dict create]
    set load_lines [dict create]
    foreach run [dict get $deck runs] {
        dict set tran_lines [dict get $run line] $run
        dict for {index setting} [dict get $run load_lines] {
            dict set load_lines $index [list [dict get $run number] {*}$setting]
        }
    }
    set tracked [dict create]
    dict for {number settings} $lowered {
        dict for {element value} $settings {
            dict set tracked $element 1
        }
    }

    set current [dict get $deck initial]
    set result {}
    set index 0
    foreach line [dict get $deck lines] {
        if {[dict exists $load_lines $index]} {
            lassign [dict get $load_lines $index] number element value
            if {[dict exists $lowered $number $element]} {
                set value [dict get $lowered $number $element]
                set line "alter $element = [format %.9g $value]"
            }
            dict set current $element $value
        }
        if {[dict exists $tran_lines $index]} {
            set run [dict get $tran_lines $index]
            set number [dict get $run number]
            foreach element [dict keys $tracked] {
                set wanted [dict get $run elements $element]
                if {[dict exists $lowered $number $element]} {
                    set wanted [dict get $lowered $number $element]
                }
                if {[dict get $current $element] != $wanted} {
                    lappend result "alter $element = [format %.9g $wanted]"
                    dict set current $element $wanted
                }
            }
        }
        lappend result $line
        incr index
    }
    fileutil::writeFile $path [join $result \n]
}

# Run one ngspice session in the deck's folder
proc arcs_at_load::simulate {path} {
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    set log [file rootname [file tail $path]].log
    cd [file dirname $path]
    try {
        set failed [catch {exec ngspice -b [file tail $path] >& $log} message]
        set text ""
        if {[file readable $log]} {
            set text [fileutil::cat $log]
        }
    } finally {
        cd $here
    }
    foreach pattern {{(?i)\merror\M[^\n]*} {(?i)[^\n]*\mfailed\M[^\n]*}
            {(?i)timestep too small[^\n]*} {(?i)singular matrix[^\n]*}} {
        if {[regexp $pattern $text found]} {
            error "ngspice reported \"[string trim $found]\" on [file tail $path]"
        }
    }
    if {$failed} {
        error "ngspice failed on [file tail $path]: $message"
    }
}

# Read a wrdata table without a header
proc arcs_at_load::read_table {path columns} {
    if {![file exists $path]} {
        error "no waveform file [file tail $path]"
    }
    set result [lrepeat $columns {}]
    set number 0
    set previous -Inf
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $columns} {
            error "[file tail $path] line $number has [llength $values] values, expected $columns"
        }

        # Check the whole row first and look value by value only on a failure
        if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(\s+[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)*\s*$} $line]} {
            foreach value $values {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    error "[file tail $path] line $number has \"$value\", which is not a number"
                }
            }
        }
        if {[lindex $values 0] < $previous} {
            error "[file tail $path] line $number goes back in time"
        }
        set previous [lindex $values 0]
        set column 0
        foreach value $values {
            lset result $column end+1 $value
            incr column
        }
    }
    if {[llength [lindex $result 0]] < 2} {
        error "[file tail $path] holds [llength [lindex $result 0]] rows, too few for a waveform"
    }
    return $result
}

# Delay and slew of one run from its waveform
#
# Returns an empty list when the output does not move in the item's direction.
proc arcs_at_load::measure {item candidate vdd folder} {
    set path [file join $folder [dict get $candidate file]]
    if {[dict get $candidate file] eq ""} {
        error "run [dict get $candidate run] of [dict get $candidate deck] writes no waveform"
    }
    set vectors [dict get $candidate vectors]
    set columns {}
    foreach pin [list [dict get $item pin] [dict get $item output]] {
        set column [lsearch -exact $vectors "v([string tolower $pin])"]
        if {$column < 0} {
            error "[dict get $candidate file] does not hold v([string tolower $pin])"
        }
        lappend columns [expr {$column + 1}]
    }
    variable tables
    if {![info exists tables($path)]} {
        set tables($path) [read_table $path [expr {[llength $vectors] + 1}]]
    }
    set table $tables($path)
    set times [lindex $table 0]
    set input [lindex $table [lindex $columns 0]]
    set output [lindex $table [lindex $columns 1]]

    # Check the output's direction
    set edge [dict get $item edge]
    set begin [lindex [dict get $candidate edge] 0]
    set middle [expr {[dict get $item output_threshold_pct_$edge] * $vdd}]
    set before [waveform::value_at $times $output $begin]
    set after [lindex $output end]
    if {$edge eq "rise" ? !($before < $middle && $after > $middle) : !($before > $middle && $after < $middle)} {
        return {}
    }

    # Measure at the library's thresholds
    set direction [dict get $candidate direction]
    set input_time [waveform::crossing $times $input \
        [expr {[dict get $item input_threshold_pct_$direction] * $vdd}] $direction $begin]
    set output_time [waveform::crossing $times $output $middle $edge $begin]
    set lower [expr {[dict get $item slew_lower_threshold_pct_$edge] * $vdd}]
    set upper [expr {[dict get $item slew_upper_threshold_pct_$edge] * $vdd}]
    if {$edge eq "rise"} {
        set first [waveform::crossing $times $output $lower rise $begin]
        set second [waveform::crossing $times $output $upper rise $first]
    } else {
        set first [waveform::crossing $times $output $upper fall $begin]
        set second [waveform::crossing $times $output $lower fall $first]
    }
    return [dict create delay [expr {$output_time - $input_time}] slew [expr {$second - $first}]]
}

# Judge a table value against ngspice
proc arcs_at_load::judge {table ngspice} {
    variable share
    variable least
    set allowed [expr {max($share * abs($ngspice), $least)}]
    set gap [expr {$table - $ngspice}]
    return [dict create pass [expr {abs($gap) <= $allowed}] gap $gap allowed $allowed]
}

# Line printed for a judged item
proc arcs_at_load::verdict_line {item ngspice from {start ""}} {
    set verdict [judge [dict get $item table_value] $ngspice]
    set percent [expr {$ngspice == 0 ? 0.0 : 100.0 * [dict get $verdict gap] / abs($ngspice)}]
    set levels {}
    foreach pin [dict get $item inputs] {
        lappend levels $pin=[dict get $from $pin]
    }
    return [format "%s %s: table %.4g ps at slew %.4g ps, net %.4g fF (%.4g fF external + %.4g fF pin); ngspice %.4g ps (%+.1f%%, allowed %.3g ps) from %s" \
        [expr {[dict get $verdict pass] ? "pass" : "fail"}] [dict get $item name] \
        [expr {[dict get $item table_value] / 1e-12}] [expr {[dict get $item slew] / 1e-12}] \
        [expr {[dict get $item load] / 1e-15}] [expr {[dict get $item external] / 1e-15}] \
        [expr {[dict get $item pin_capacitance] / 1e-15}] [expr {$ngspice / 1e-12}] \
        $percent [expr {[dict get $verdict allowed] / 1e-12}] \
        [join [concat $levels [expr {$start eq "" ? {} : [list "($start)"]}]] " "]]
}

# Simulate the enable items of one cell at one corner from the table's own starts
#
# signoff's deck pulls the floating output to the other rail inside its transient,
# which leaves the stack and virtual-rail nodes short of where a sleeping cell holds
# them, so these items run the wakeup bench's settled and toggled starts at their grid
# points, with the models and netlist of signoff's deck. Returns a dict from item index
# to its outcome, as cell_corner does.
proc arcs_at_load::enable_outcomes {deck folder cell indexed} {
    set result [dict create]
    if {[catch {
        # Take the deck's lines above its netlist as the header
        set lines [split [fileutil::cat $deck] \n]
        set found [lsearch -regexp $lines "^\\.include\\s+\"?\[^\"\]*netlists/$cell\\.spice\"?\\s*\$"]
        if {$found < 0} {
            error "[file tail $deck] includes no netlist of $cell"
        }
        regexp {^\.include\s+"?([^"]*)"?\s*$} [lindex $lines $found] -> netlist
        if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)$} [join $lines \n] -> vdd]} {
            error "[file tail $deck] has no .param vdd"
        }
        file delete -force $folder
        file mkdir $folder
        set header [file join $folder header.spice]
        fileutil::writeFile $header [join [lrange $lines 1 [expr {$found - 1}]] \n]\n

        # Find each item's arc and grid point
        set path [dict get [lindex [dict values $indexed] 0] path]
        set group [lindex [liberty_read::read_cells $path [list $cell]] 0]
        set arcs [lindex [wakeup::enable_arcs $group $cell] 1]
        set points [dict create]
        set places [dict create]
        dict for {index item} $indexed {
            set matching {}
            for {set number 0} {$number < [llength $arcs]} {incr number} {
                set arc [lindex $arcs $number]
                if {[dict get $arc pin] eq [dict get $item pin] && [dict get $arc when] eq [dict get $item when]
                        && [dict get $arc output] eq [dict get $item edge]} {
                    lappend matching $number
                }
            }
            if {[llength $matching] != 1} {
                error "[llength $matching] enable arcs of $cell in $path match [dict get $item name]"
            }
            set number [lindex $matching 0]
            set point [list [dict get $item row] [dict get $item column]]
            if {![dict exists $points $number] || $point ni [dict get $points $number]} {
                dict lappend points $number $point
            }
            dict set places $index [list $number [dict get $item kind] {*}$point]
        }

        puts "simulating $cell/[dict get [lindex [dict values $indexed] 0] corner] enable items from the settled and toggled starts"
        flush stdout
        lassign [wakeup::session $cell $group $header $netlist $vdd $folder $points] arcs items
        set measured [dict create]
        foreach item $items {
            dict set measured [list [dict get $item arc] [dict get $item figure] [dict get $item index] \
                [dict get $item column]] $item
        }
        dict for {index place} $places {
            set item [dict get $measured $place]
            set arc [lindex $arcs [lindex $place 0]]
            set from [dict replace [dict get $item side] [dict get $arc pin] \
                [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]]
            dict set result $index [list figure [dict get $item ngspice] from $from \
                start [dict get $item start] claims {}]
        }
    } message]} {
        dict for {index item} $indexed {
            dict set result $index [list error $message]
        }
    }
    return $result
}

# Simulate and measure the items of one cell at one corner
#
# Returns a dict from item index to either {error MESSAGE} or {figure SECONDS from
# STATE claims RUNS}.
proc arcs_at_load::cell_corner {out run_folder cell corner indexed} {
    set source [file join $out models $cell $corner]
    set folder [file join $run_folder $cell $corner]
    set result [dict create]
    set decks [lsort -dictionary [glob -nocomplain -directory $source arcs*.sp]]
    if {[llength $decks] == 0} {
        dict for {index item} $indexed {
            dict set result $index [list error "no arcs deck in $source"]
        }
        return $result
    }

    # Set the enable items apart for the wakeup bench's starts
    set every $indexed
    set enable [dict filter $indexed script {index item} {
        expr {[dict get $item type] eq "three_state_enable"}}]
    set indexed [dict filter $indexed script {index item} {
        expr {[dict get $item type] ne "three_state_enable"}}]

    # Match runs to items
    set parsed [dict create]
    foreach path $decks {
        if {[catch {read_deck $path} deck]} {
            dict for {index item} $every {
                dict set result $index [list error $deck]
            }
            return $result
        }
        dict set parsed [file tail $path] $deck
    }
    set matches [dict create]
    set lowered [dict create]
    dict for {index item} $indexed {
        set found {}
        if {[catch {
            dict for {name deck} $parsed {
                lappend found {*}[candidates $deck $item]
            }
        } message]} {
            dict set result $index [list error $message]
            continue
        }
        if {[llength $found] == 0} {
            dict set result $index [list error [format "no run of %s switches %s at a slew of %.4g ps with the side inputs steady, \"%s\" true and %.4g fF on %s" \
                [join [dict keys $parsed] ", "] [dict get $item pin] \
                [expr {[dict get $item slew] / 1e-12}] [dict get $item when] \
                [expr {[dict get $item load] / 1e-15}] [dict get $item output]]]
            continue
        }
        dict set matches $index $found
        foreach candidate $found {
            dict set lowered [dict get $candidate deck] [dict get $candidate run] \
                [dict get $candidate element] [dict get $item external]
        }
    }

    # Run each deck with matched runs once
    variable tables
    array unset tables
    file delete -force $folder
    file mkdir $folder
    set failures [dict create]
    dict for {name runs} $lowered {
        puts "simulating $cell/$corner/$name with [dict size $runs] runs at the external load"
        flush stdout
        set copy [file join $folder $name]
        if {[catch {
            write_copy [dict get $parsed $name] $runs $copy
            simulate $copy
        } message]} {
            dict set failures $name $message
        }
    }

    # Take the greatest figure over the runs that move the output
    dict for {index found} $matches {
        set item [dict get $indexed $index]
        set kind [dict get $item kind]
        set best ""
        set claims {}
        if {[catch {
            foreach candidate $found {
                set name [dict get $candidate deck]
                if {[dict exists $failures $name]} {
                    error [dict get $failures $name]
                }
                set figures [measure $item $candidate [dict get $parsed $name vdd] $folder]
                if {[llength $figures] == 0} {
                    continue
                }
                lappend claims [list $cell/$corner/$name [dict get $candidate run] \
                    [dict get $candidate file]]
                set value [dict get $figures $kind]
                if {$best eq "" || $value > $best} {
                    set best $value
                    set from [dict replace [dict get $candidate state] \
                        [dict get $item pin] [dict get $candidate from]]
                }
            }
        } message]} {
            dict set result $index [list error $message]
            continue
        }
        if {$best eq ""} {
            dict set result $index [list error "none of the [llength $found] runs that drive the arc moves [dict get $item output] to [dict get $item edge]"]
            continue
        }
        dict set result $index [list figure $best from $from claims $claims]
    }
    if {[dict size $enable] > 0} {
        set result [dict merge $result \
            [enable_outcomes [lindex $decks 0] [file join $folder wakeup] $cell $enable]]
    }
    return $result
}

# Simulate every delay and slew item of a signoff run
#
# Returns the items, completed with their tables, and a dict from item index to its
# outcome.
proc arcs_at_load::evaluate {out lib run_folder} {
    foreach {inner outer} [list $run_folder $out $out $run_folder] {
        set inner [file normalize $inner]
        set outer [file normalize $outer]
        if {$inner eq $outer || [string first $outer/ $inner] == 0} {
            error "the run folder $run_folder and the signoff folder $out overlap"
        }
    }
    set items [report_items $out]
    puts "[llength $items] delay and slew items in [file join $out report.json]"
    flush stdout

    # Find each item's table and grid point
    set outcomes [dict create]
    set groups [dict create]
    set index 0
    foreach item $items {
        if {[catch {prepare $item $lib} prepared]} {
            dict set outcomes $index [list error $prepared]
        } else {
            dict set groups [list [dict get $prepared cell] [dict get $prepared corner]] $index $prepared
            set items [lreplace $items $index $index $prepared]
        }
        incr index
    }

    dict for {key indexed} $groups {
        set outcomes [dict merge $outcomes [cell_corner $out $run_folder {*}$key $indexed]]
    }

    # Fail runs claimed by two arcs
    set owners [dict create]
    dict for {index outcome} $outcomes {
        if {[dict exists $outcome claims]} {
            set item [lindex $items $index]
            set arc [list [dict get $item cell] [dict get $item corner] [dict get $item pin] \
                [dict get $item output] [dict get $item when] [dict get $item edge] \
                [dict get $item row] [dict get $item column]]
            foreach claim [dict get $outcome claims] {
                dict lappend owners [lrange $claim 0 1] [list $arc $index [lindex $claim 2]]
            }
        }
    }
    dict for {claim owned} $owners {
        set arcs [lsort -unique [lmap entry $owned {lindex $entry 0}]]
        if {[llength $arcs] > 1} {
            set names [lmap entry $owned {dict get [lindex $items [lindex $entry 1]] name}]
            foreach entry $owned {
                dict set outcomes [lindex $entry 1] [list error \
                    "run [lindex $claim 1] of [lindex $claim 0] ([lindex $entry 2]) is matched twice, by [join [lsort -unique $names] { and }]"]
            }
        }
    }
    return [list $items $outcomes]
}

# Keep the item of a corner whose gap takes the greatest share of its allowance
proc arcs_at_load::keep_worst {worst corner verdict name} {
    set ratio [expr {abs([dict get $verdict gap]) / [dict get $verdict allowed]}]
    if {![dict exists $worst $corner] || $ratio > [lindex [dict get $worst $corner] 0]} {
        dict set worst $corner [list $ratio [format "%s, gap %.3g ps of %.3g ps allowed" \
            $name [expr {abs([dict get $verdict gap]) / 1e-12}] \
            [expr {[dict get $verdict allowed] / 1e-12}]]]
    }
    return $worst
}

# Check every delay and slew item and print one line each
proc arcs_at_load::check {out lib run_folder} {
    lassign [evaluate $out $lib $run_folder] items outcomes
    set passed 0
    set worst [dict create]
    set index 0
    foreach item $items {
        set outcome [dict get $outcomes $index]
        if {[dict exists $outcome error]} {
            puts "fail [dict get $item name]: [dict get $outcome error]"
        } else {
            set ngspice [dict get $outcome figure]
            set start [expr {[dict exists $outcome start] ? [dict get $outcome start] : ""}]
            set line [verdict_line $item $ngspice [dict get $outcome from] $start]
            puts $line
            set verdict [judge [dict get $item table_value] $ngspice]
            if {[dict get $verdict pass]} {
                incr passed
            }
            set worst [keep_worst $worst [dict get $item corner] $verdict [dict get $item name]]
        }
        incr index
    }
    dict for {corner entry} $worst {
        puts "worst at $corner: [lindex $entry 1]"
    }
    puts "arcs at external load: $passed of [llength $items] items within 5% or 2 ps"
    return [expr {$passed == [llength $items]}]
}

# Run from the command line
proc arcs_at_load::main {argv} {
    variable usage
    set options [dict create -out build/signoff/cvg -lib lib -run build/arcs_at_load]
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {check [dict get $options -out] [dict get $options -lib] [dict get $options -run]} \
            result]} {
        puts "fail: $result"
        exit 1
    }
    exit [expr {$result ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    arcs_at_load::main $::argv
}
