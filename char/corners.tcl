# Corners of the library

namespace eval corners {
    # Kit Liberty file, supply, temperature and the combined library's model files
    variable table {
        tt_025C_1v80 {
            process tt voltage 1.80 temperature 25 res nom cap nom rescap typical
            kit sky130_fd_sc_hd__tt_025C_1v80.lib
        }
        ss_100C_1v60 {
            process ss voltage 1.60 temperature 100 res high cap high rescap high
            kit sky130_fd_sc_hd__ss_100C_1v60.lib
        }
    }
}

# Settings of one corner, failing on an unknown corner
proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner $name (known: [dict keys $table])"
    }
    return [dict get $table $name]
}

# The kit's Liberty file of a corner
proc corners::kit_liberty {name} {
    set settings [get $name]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $settings kit]]
}

# Model lines of a corner from the kit's combined library
proc corners::model_lines {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set settings [get $name]
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $settings process]
    set rescap [dict get $settings rescap]
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $settings res].spice \
        continuous/parameters_cap_[dict get $settings cap].spice \
        continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${rescap}__cap_${rescap}.spice \
        rescap/res_${rescap}__cap_${rescap}__lin.spice]
    set lines {}
    foreach parameter {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $parameter=0"
    }
    foreach parameter {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $parameter=1"
    }
    foreach file $files {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "kit model file $path not found"
        }
        lappend lines ".include $path"
    }
    return $lines
}
