# Extracted SPICE with parasitics of one framed cell

if {[catch {
    if {![info exists env(CELL)]} {
        error "set CELL to the cell to build"
    }
    set cell $env(CELL)
    set path build/mag/$cell.mag
    if {![file exists $path]} {
        error "$cell: framed layout $path is missing; build the GDS first"
    }
    load $path -dereference
    file mkdir build/spice build/extract
    cd build/extract

    # Extract devices and wiring capacitance; no wire resistance, as in the
    # netlist that signoff simulates
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ../spice/$cell.spice
    cd ../..
    puts "extract: $cell written"
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
