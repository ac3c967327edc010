# LEF abstract of one framed cell

set cell $env(CELL)
if {[catch {
    set path build/mag/$cell.mag
    if {![file exists $path]} {
        error "$cell: framed layout $path is missing; build the GDS first"
    }
    load $path -dereference
    file mkdir build/lef
    lef write build/lef/$cell.lef
    puts "lef: $cell written"
} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
