# Liberty reader

namespace eval liberty_read {}

# Parse a Liberty file into nested groups
#
# A group is a list {name arguments attributes children}; attributes is a dict of
# simple and complex attributes (values keep their quotes stripped). Comments and
# line continuations are removed first.
proc liberty_read::read {path} {
    return [parse_text [file_text $path] $path]
}

# Whole text of a Liberty file
proc liberty_read::file_text {path} {
    if {![file readable $path]} {
        error "Liberty file $path not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Parse the text of one group
proc liberty_read::parse_text {text path} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text

    variable liberty_tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    variable liberty_position 0
    variable liberty_path $path
    set group [parse_group]
    if {$liberty_position < [llength $liberty_tokens]} {
        error "$path has text after its [lindex $group 0] group"
    }
    return $group
}

# Parse only the named cells of a Liberty file, as a list of cell groups
#
# Each cell group runs from its own header to the next cell's header, or to the
# library's closing brace. A large library is read in a fraction of the time that
# the whole parse takes.
proc liberty_read::read_cells {path names} {
    set text [file_text $path]
    if {![regexp {^\s*(?:/\*[^*]*\*+(?:[^/*][^*]*\*+)*/\s*)*library\s*\(} $text]} {
        error "$path does not begin with a library group"
    }
    set starts {}
    foreach {header name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^"()\s]+)"?\s*\)} $text] {
        lappend starts [string range $text {*}$name] [lindex $header 0]
    }
    lappend starts "" [string last "\}" $text]
    set cells {}
    foreach {name start} [lrange $starts 0 end-2] {next_name next_start} [lrange $starts 2 end] {
        if {$name in $names} {
            lappend cells [parse_text [string range $text $start [expr {$next_start - 1}]] $path]
        }
    }
    return $cells
}

proc liberty_read::next_token {} {
    variable liberty_tokens
    variable liberty_position
    variable liberty_path
    if {$liberty_position >= [llength $liberty_tokens]} {
        error "$liberty_path ends inside a group"
    }
    set token [lindex $liberty_tokens $liberty_position]
    incr liberty_position
    return [string trim $token \"]
}

# Parse NAME (ARGUMENTS) { ... } from the current token
proc liberty_read::parse_group {} {
    variable liberty_path
    set name [next_token]
    if {[next_token] ne "("} {
        error "$liberty_path: group $name has no argument list"
    }
    set arguments [parse_arguments]
    if {[next_token] ne "\{"} {
        error "$liberty_path: group $name has no body"
    }
    return [parse_body $name $arguments]
}

# Parse a group's body after its opening brace
proc liberty_read::parse_body {name arguments} {
    variable liberty_path
    set attributes [dict create]
    set children {}
    while 1 {
        set token [next_token]
        if {$token eq "\}"} {
            break
        }
        set kind [next_token]
        if {$kind eq ":"} {
            set value [next_token]
            if {[next_token] ne ";"} {
                error "$liberty_path: attribute $token has no semicolon"
            }
            dict set attributes $token $value
        } elseif {$kind eq "("} {
            set inner [parse_arguments]
            set after [next_token]
            if {$after eq ";"} {
                dict set attributes $token $inner
            } elseif {$after eq "\{"} {
                lappend children [parse_body $token $inner]
            } else {
                error "$liberty_path: $token (...) is followed by \"$after\""
            }
        } else {
            error "$liberty_path: unexpected \"$kind\" after $token"
        }
    }
    return [list $name $arguments $attributes $children]
}

proc liberty_read::parse_arguments {} {
    set arguments {}
    while 1 {
        set token [next_token]
        if {$token eq ")"} {
            return $arguments
        }
        if {$token ne ","} {
            lappend arguments $token
        }
    }
}

# Children of a group with one name, optionally with one first argument
proc liberty_read::children {group name {argument *}} {
    set result {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $name && [string match $argument [lindex $child 1 0]]} {
            lappend result $child
        }
    }
    return $result
}

# Numbers of a table's axis or values, refusing anything but a finite value
proc liberty_read::numbers {strings where} {
    set result {}
    foreach word [regexp -all -inline {[^,\s]+} [join $strings ,]] {
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "$where: \"$word\" is not a number"
        }
        lappend result [expr {double($word)}]
    }
    return $result
}

# Slews, loads and rows of one 2-D table group, in library units
proc liberty_read::table {group where} {
    set attributes [lindex $group 2]
    foreach key {index_1 index_2 values} {
        if {![dict exists $attributes $key]} {
            error "$where has no $key"
        }
    }
    set slews [numbers [dict get $attributes index_1] "index_1 of $where"]
    set loads [numbers [dict get $attributes index_2] "index_2 of $where"]
    set rows {}
    foreach row [dict get $attributes values] {
        set values [numbers [list $row] "values of $where"]
        if {[llength $values] != [llength $loads]} {
            error "$where has a row of [llength $values] values for [llength $loads] loads"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength $slews]} {
        error "$where has [llength $rows] rows for [llength $slews] slews"
    }
    return [dict create slews $slews loads $loads rows $rows]
}
