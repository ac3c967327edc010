# Extracted SPICE with parasitics of one framed cell

source [file join [file dirname [info script]] frame.tcl]

if {[catch {
    set cell [cvg_cell_to_build]
    cvg_load_framed $cell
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
