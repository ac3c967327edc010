# Sleep figures against gmin

source [file join [file dirname [file normalize [info script]]] common.tcl]

set output [scratch_folder gmin]
set corner tt_025C_1v80
set figures {wrong mean_ratio rail_ratio static_ratio}

# Figures that move by more than 2% at tt; each also stands in signoff/pending
set listed {
    {inv_f_1 static_ratio}
    {nand2_f_1 static_ratio}
    {nand2_f_1 rail_ratio}
    {a21oi_f_1 static_ratio}
    {nor2_h_1 rail_ratio}
    {o21ai_h_1 rail_ratio}
    {o21ai_h_1 static_ratio}
}

# Write the configuration again with a smaller gmin
proc gmin_configuration {gmin} {
    global root output
    set text [read_text [file join $root signoff cvg.toml]]
    set count [regsub -line {^options = "gmin=1e-15"$} $text "options = \"gmin=$gmin\"" text]
    if {$count != 1} {
        error "signoff/cvg.toml does not set gmin=1e-15 exactly once"
    }
    set path [file join $output cvg_gmin.toml]
    write_text $path $text
    return $path
}

# Run one sleep bench and read the figures its post script printed
proc sleep_figures {configuration short label} {
    global output corner
    return [post_figures [signoff_sim $configuration sleep_$short $corner [file join $output $label$short]]]
}

set lower [gmin_configuration 1e-16]

foreach short {inv_f_1 nand2_f_1 a21oi_f_1 nor2_h_1 o21ai_h_1} {
    puts "gmin: sleep_$short at $corner, gmin 1e-15 and 1e-16"
    set base [sleep_figures signoff/cvg.toml $short base_]
    set moved [sleep_figures $lower $short lower_]

    foreach figure $figures {
        test gmin-1-$short-$figure "sleep_$short $figure moves under 2% when gmin drops tenfold" -body {
            foreach values [list $base $moved] {
                if {![dict exists $values $figure]} {
                    error "no $figure printed"
                }
            }
            set before [dict get $base $figure]
            set after [dict get $moved $figure]
            if {$figure eq "wrong"} {
                set change [expr {$after == $before ? 0.0 : 1.0}]
            } else {
                set change [expr {abs($after - $before) / abs($before)}]
            }
            set line [format "%s %s: %.5g at 1e-15, %.5g at 1e-16, %.2f%%" \
                $short $figure $before $after [expr {100 * $change}]]
            puts "gmin: $line"
            if {[list $short $figure] in $listed} {
                puts "gmin: listed miss, kept in signoff/pending"
                expr {$change < 0.02 ? "listed miss now holds: $line" : "listed"}
            } else {
                expr {$change < 0.02 ? "holds" : "moved: $line"}
            }
        } -result [expr {[list $short $figure] in $listed ? "listed" : "holds"}]
    }
}

file delete -force $output
cleanupTests
