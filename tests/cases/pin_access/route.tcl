# Route one row of cells

foreach path [list @TECH_LEF@ @CELL_LEFS@] {
    read_lef $path
}
read_verilog @NETLIST@
link_design row_top
initialize_floorplan -die_area {0 0 @DIE_WIDTH@ 43.52} -core_area {2.76 5.44 @CORE_WIDTH@ 38.08} -site unithd

# Tracks of the kit, both directions of a layer in one call
set channel [open @TRACKS@ r]
set tracks [dict create]
foreach line [split [read $channel] \n] {
    if {[llength $line] == 4} {
        lassign $line layer direction offset pitch
        dict set tracks $layer $direction [list $offset $pitch]
    }
}
close $channel
dict for {layer both} $tracks {
    lassign [dict get $both X] x_offset x_pitch
    lassign [dict get $both Y] y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# Place the cells side by side in one row
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set x [expr {round(2.76 * $dbu)}]
foreach {name orient} {@PLACEMENT@} {
    set inst [$block findInst $name]
    $inst setOrient $orient
    $inst setLocation $x [expr {round(@ROW_Y@ * $dbu)}]
    $inst setPlacementStatus PLACED
    set x [expr {$x + [[$inst getMaster] getWidth]}]
}

place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc @DRC@

# Report each signal net without a wire
set open 0
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL" && [$net getWire] eq "NULL"} {
        puts "route: no wire on [$net getName]"
        incr open
    }
}
puts "route: $open signal nets without a wire"
