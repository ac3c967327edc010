# GDS of one framed cell

source [file join [file dirname [info script]] frame.tcl]

if {[catch {
    set cell [cvg_cell_to_build]
    cvg_load $cell

    # Report Magic's full rules; a lone cell always breaks the tap rules, so
    # signoff judges DRC with the cell placed between taps
    drc style drc(full)
    drc check
    drc catchup
    foreach {rule boxes} [drc listall why] {
        puts "$cell: magic drc: $rule ([llength $boxes])"
    }

    # Write the GDS, then the framed view for the LEF and extraction
    file mkdir build/mag build/gds
    gds write build/gds/$cell.gds
    save build/mag/$cell.mag
    puts "gds: $cell written"
} message]} {
    puts stderr "gds.tcl: $message"
    exit 1
}
quit -noprompt
