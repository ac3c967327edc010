# Comparator block on sky130hd
export DESIGN_NAME = comparator_gated
export DESIGN_NICKNAME = comparator
export PLATFORM = sky130hd

# Project root, three folders up
CVG_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)

# Hand-gated netlist, placed and routed as written
export SYNTH_NETLIST_FILES = $(CVG_ROOT)/block/comparator/netlist/comparator_gated.v
export SDC_FILE = $(CVG_ROOT)/block/comparator/flow/constraint.sdc

# The library's committed LEF and typical Liberty, and the GDS built from its layouts
export ADDITIONAL_LEFS = $(sort $(wildcard $(CVG_ROOT)/lef/cvg_*.lef))
export ADDITIONAL_LIBS = $(CVG_ROOT)/lib/cvg_tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(CVG_ROOT)/build/gds/cvg_*.gds))

# Keep the resizer off the gated and sleep nets. The cells carry no footprint, so
# the resizer must not swap one cvg drive for another either.
export POST_SYNTH_TCL = $(CVG_ROOT)/block/comparator/flow/dont_touch.tcl
export SKIP_PIN_SWAP = 1
export DONT_USE_CELLS += cvg_*

# The PDN needs a core of at least 28.8 um each way. The margin keeps the pins at the
# die edge clear of the rails' via stacks.
export DIE_AREA = 0 0 41.40 40.80
export CORE_AREA = 5.52 5.44 35.88 35.36

# Buffer the ports with buf_2. The resizer's own pick is the delay buffer
# clkdlybuf4s50_1, which costs 0.5 ns a port at tt.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
