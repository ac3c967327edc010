# Cell template constants

# Row geometry, in um
set template(site_width)   0.46
set template(height)       2.72
set template(rail_width)   0.48

# Wells and implants, in um; x edges beyond the cell are given as overhang
set template(nwell_bottom)   1.305
set template(nwell_top)      2.91
set template(nwell_overhang) 0.19
set template(nsdm_bottom)   -0.19
set template(nsdm_top)       1.015
set template(psdm_bottom)    1.355
set template(psdm_top)       2.91
set template(hvtp_bottom)    1.25
set template(hvtp_top)       2.72
set template(npc_bottom)     0.975
set template(npc_top)        1.345

# Rail straps on li1, with one mcon a site at the site centre
set template(li_rail_width)  0.17
set template(mcon_size)      0.17

# Magic internal units per um (magscale 1 2 on the sky130A tech)
set template(units_per_um) 200

# Return an um value in Magic internal units, failing off grid
proc template_units {um} {
    global template
    set units [expr {$um * $template(units_per_um)}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "template: $um um is off the 5 nm grid"
    }
    return $rounded
}
