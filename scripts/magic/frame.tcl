# Cell frame from the template

source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. cells cells.tcl]

proc frame_box {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        template_units $value
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Label a supply port on the box, numbered by the schematic's port order
proc frame_port {cell name layer use} {
    set index [expr {[lsearch -exact [cvg_ports $cell] $name] + 1}]
    if {$index == 0} {
        error "frame: $name is not a port of $cell"
    }
    label $name c $layer
    port make $index
    port $name use $use
    port $name class bidirectional
}

# Draw rails, wells, implant hints and supply labels on the loaded cell
proc cvg_frame {cell} {
    global template

    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} {
        error "frame: $cell has no FIXED_BBOX in its .mag"
    }
    lassign $bbox llx lly urx ury
    set width [expr {double($urx - $llx) / $template(units_per_um)}]
    set height [expr {double($ury - $lly) / $template(units_per_um)}]
    set sites [expr {$width / $template(site_width)}]
    if {$llx != 0 || $lly != 0 || abs($sites - round($sites)) > 1e-9} {
        error "frame: $cell box $bbox is not a whole number of sites from the origin"
    }
    if {abs($height - $template(height)) > 1e-9} {
        error "frame: $cell is $height um tall, the row is $template(height) um"
    }
    set sites [expr {round($sites)}]
    set top $template(height)
    set half_rail [expr {$template(rail_width) / 2.0}]
    set half_li [expr {$template(li_rail_width) / 2.0}]
    set half_mcon [expr {$template(mcon_size) / 2.0}]
    set overhang $template(nwell_overhang)

    # Wells
    frame_box -$overhang $template(nwell_bottom) [expr {$width + $overhang}] $template(nwell_top)
    paint nwell

    # Rails on met1 and li1, one mcon a site
    foreach y [list 0 $top] {
        frame_box 0 [expr {$y - $half_rail}] $width [expr {$y + $half_rail}]
        paint metal1
        frame_box 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        paint locali
        for {set site 0} {$site < $sites} {incr site} {
            set x [expr {($site + 0.5) * $template(site_width)}]
            frame_box [expr {$x - $half_mcon}] [expr {$y - $half_mcon}] \
                [expr {$x + $half_mcon}] [expr {$y + $half_mcon}]
            paint viali
        }
    }

    # Implants, hvtp and the poly-contact strip go in as mask hints, so that they
    # meet the kit's cells at every edge. Magic reads hint values in its display
    # units, so switch those to internal units first.
    units internal
    set hints [list \
        NSDM [list 0 $template(nsdm_bottom) $width $template(nsdm_top)] \
        PSDM [list 0 $template(psdm_bottom) $width $template(psdm_top)] \
        HVTP [list 0 $template(hvtp_bottom) $width $template(hvtp_top)] \
        NPC [list 0 $template(npc_bottom) $width $template(npc_top)]]
    foreach {layer rect} $hints {
        set units {}
        foreach value $rect {
            lappend units [template_units $value]
        }
        property MASKHINTS_$layer $units
    }

    # Supply ports: rails over their whole length, wells at a spot of their own
    # because Magic makes a port only where one label lies under the box
    frame_box 0 -$half_rail $width $half_rail
    frame_port $cell VGND metal1 ground
    frame_box 0 [expr {$top - $half_rail}] $width [expr {$top + $half_rail}]
    frame_port $cell VPWR metal1 power
    set x [expr {0.5 * $template(site_width)}]
    set y $template(nwell_bottom)
    frame_box [expr {$x - $half_mcon}] $y [expr {$x + $half_mcon}] [expr {$y + $template(mcon_size)}]
    frame_port $cell VPB nwell power
    set y $template(nsdm_top)
    frame_box [expr {$x - $half_mcon}] [expr {$y - $template(mcon_size)}] [expr {$x + $half_mcon}] $y
    paint pwell
    frame_port $cell VNB pwell ground

    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

# Load a hand-placed cell and frame it, failing with the cell and file named
proc cvg_load {cell} {
    set path [file join cells $cell $cell.mag]
    if {![file exists $path]} {
        error "$cell: layout $path is missing"
    }
    load $path -dereference
    if {[cellname list self] ne $cell} {
        error "$cell: $path holds cell [cellname list self]"
    }
    cvg_frame $cell
    select top cell
}

# Name the cell to build from the environment
proc cvg_cell_to_build {} {
    global env
    if {![info exists env(CELL)]} {
        error "set CELL to the cell to build"
    }
    return $env(CELL)
}

# Load a cell framed by the GDS step
proc cvg_load_framed {cell} {
    set path build/mag/$cell.mag
    if {![file exists $path]} {
        error "$cell: framed layout $path is missing; build the GDS first"
    }
    load $path -dereference
}
