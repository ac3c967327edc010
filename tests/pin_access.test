# Pin access of the drawn cells in a routed row

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root cells cells.tcl]

set scratch [scratch_folder pin_access]
set templates [file join $cases pin_access]
set tech_lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set tracks [file join $env(PDK_ROOT) sky130A libs.tech openlane sky130_fd_sc_hd tracks.info]

# Signoff's lef check does not ask whether a router can reach each pin, and a met1
# join inside a cell can cover another pin's only landing place. Each drawn cell is
# therefore routed in a row beside the others, every pin to a port of its own.

# Write a netlist of one instance a cell, each pin on a port of its own
proc row_netlist {cells path} {
    set ports {}
    set declarations {}
    set instances {}
    set number 0
    foreach cell $cells {
        incr number
        set connections {}
        foreach pin [concat [cvg_cell $cell inputs] [cvg_cell $cell sleep] [cvg_cell $cell output]] {
            set port u${number}_[string tolower $pin]
            lappend ports $port
            lappend declarations "    [expr {$pin eq [cvg_cell $cell output] ? "output" : "input"}] $port;"
            lappend connections ".$pin\($port\)"
        }
        lappend instances "    $cell u$number ([join $connections {, }]);"
    }
    write_text $path [join [concat [list "module row_top ([join $ports {, }]);"] $declarations \
        $instances [list endmodule ""]] \n]
    return $path
}

# Route one row, returning its open nets and DRC violations, or the first pin the
# router found no access point for
proc route_row {name cells lefs orients row_y} {
    global scratch tech_lef tracks
    require_tool openroad
    foreach path [concat [list $tech_lef $tracks] $lefs] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set width 0.0
    set placement {}
    set number 0
    foreach cell $cells orient $orients {
        incr number
        lappend placement u$number $orient
        set width [expr {$width + [lef_width [lindex $lefs [expr {$number - 1}]] $cell]}]
    }
    # Leave the ports room on the die's edges
    set core [format %.2f [expr {max(2.76 + $width + 2.76, 38.64)}]]
    set script [write_template route.tcl [list @TECH_LEF@ $tech_lef @CELL_LEFS@ [join $lefs] \
        @NETLIST@ [row_netlist $cells [file join $folder row.v]] \
        @DIE_WIDTH@ [format %.2f [expr {$core + 2.76}]] @CORE_WIDTH@ $core \
        @TRACKS@ $tracks @PLACEMENT@ $placement @ROW_Y@ $row_y \
        @DRC@ [file join $folder drc.rpt]] [file join $folder route.tcl]]
    puts "  routing [llength $cells] cells in $name"
    flush stdout
    set here [pwd]
    cd $folder
    set failed [catch {exec openroad -no_init -exit route.tcl 2>@1} log]
    cd $here
    write_text [file join $folder route.log] $log
    if {$failed} {
        if {[regexp -line {^\[ERROR DRT-0073\].*$} $log found]} {
            return [list $found]
        }
        error "openroad failed on $script: [lindex [split $log \n] end]"
    }
    if {![regexp -line {^route: (\d+) signal nets without a wire$} $log -> open]} {
        error "openroad gave no count of open nets on $script"
    }
    return [list "$open open, [drc_violations [file join $folder drc.rpt]] violations"]
}

# Count the violations of a detailed-route DRC report
proc drc_violations {path} {
    if {![file exists $path]} {
        error "openroad wrote no DRC report $path"
    }
    set text [read_text $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path holds no readable violation: [lindex [split [string trim $text] \n] 0]"
    }
    return $count
}

# Read a macro's width from its LEF
proc lef_width {path cell} {
    set text [read_text $path]
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY" $text -> width]
            || ![string is double -strict $width]} {
        error "$path has no SIZE for $cell"
    }
    return $width
}

set drawn [drawn_cells]
set lefs [lmap cell $drawn {file join $root lef $cell.lef}]

# Route the row in both row orientations, each cell once as drawn and once flipped
foreach {name row_y first second} {upright 5.44 R0 MY flipped 8.16 MX R180} {
    foreach {order turn} [list forward [list $first $second] backward [list $second $first]] {
        set orients {}
        foreach cell $drawn {
            lappend orients [lindex $turn [expr {[llength $orients] % 2}]]
        }
        test pin_access-1.$name-$order "every pin of the drawn cells is routed in a $name row, $order" -body {
            route_row $name-$order $drawn $lefs $orients $row_y
        } -result {{0 open, 0 violations}}
    }
}

# The first drawing of cvg_a21oi_f_1 joined A1 in met1 over B1 and S
test pin_access-2.1 {a met1 join over another pin leaves that pin without access} -body {
    set good [file join $root lef cvg_a21oi_f_1.lef]
    set text [read_text $good]
    set raised "RECT 0.915 1.415 3.455 1.645 ;"
    if {[regsub -all [string map {. \\.} $raised] $text "RECT 0.915 1.045 3.455 1.225 ;" text] != 1} {
        error "$good does not hold the met1 join \"$raised\" of A1 once"
    }
    set blocked [file join $scratch blocked_a21oi.lef]
    write_text $blocked $text
    route_row blocked cvg_a21oi_f_1 [list $blocked] R0 5.44
} -match glob -result {{*No access point for u1/B1*}}

test pin_access-2.2 {a DRC report with one violation counts one} -body {
    set path [file join $scratch one.rpt]
    write_text $path "violation type: Short\n\tsrcs: u1_a u1_b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    drc_violations $path
} -result 1

test pin_access-3.1 {a missing LEF fails} -body {
    route_row missing cvg_a21oi_f_1 [list [file join $scratch none.lef]] R0 5.44
} -returnCodes error -match glob -result {*none.lef is missing}

test pin_access-3.2 {a LEF without SIZE fails} -body {
    set path [file join $scratch nosize.lef]
    write_text $path "MACRO cvg_a21oi_f_1\n  CLASS CORE ;\nEND cvg_a21oi_f_1\n"
    lef_width $path cvg_a21oi_f_1
} -returnCodes error -match glob -result {*nosize.lef has no SIZE for cvg_a21oi_f_1}

test pin_access-3.3 {a missing openroad fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) $scratch
} -body {
    route_row none cvg_a21oi_f_1 [list [file join $root lef cvg_a21oi_f_1.lef]] R0 5.44
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(openroad)
} -returnCodes error -result "openroad is not on PATH"

test pin_access-3.4 {a DRC report that cannot be read fails} -body {
    set path [file join $scratch garbled.rpt]
    write_text $path "violations: some\n"
    drc_violations $path
} -returnCodes error -match glob -result {*garbled.rpt holds no readable violation: violations: some}

test pin_access-3.5 {a missing DRC report fails} -body {
    drc_violations [file join $scratch none.rpt]
} -returnCodes error -match glob -result {openroad wrote no DRC report *none.rpt}

file delete -force $scratch
cleanupTests
