# Extracted SPICE with parasitics of one framed cell

set cell $env(CELL)
if {[catch {
    set path build/mag/$cell.mag
    if {![file exists $path]} {
        error "$cell: framed layout $path is missing; build the GDS first"
    }
    load $path -dereference
    file mkdir build/spice build/extract
    cd build/extract

    # Extract resistance and capacitance
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ../spice/$cell.spice
    cd ../..
    puts "extract: $cell written"
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
