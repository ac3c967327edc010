# enfold-sleep views and tests

CELLS ?= cvg_inv_f_1 cvg_nand2_f_1 cvg_a21oi_f_1 cvg_nor2_h_1 cvg_o21ai_h_1
TWINS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
    sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1
CORNERS := tt_025C_1v80 ss_100C_1v60

ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH := tclsh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/spice/%.spice)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/cvg_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all views update signoff unit test clean sizing block
.SECONDEXPANSION:
.DELETE_ON_ERROR:
.SECONDARY:

all: views block

views: $(GDS) $(LEF) $(SPICE) $(LIB) $(VERILOG) build/extracted/twins.stamp

# Check the cell's sources before Magic sees them
build/check/%.ok: $$(wildcard cells/$$*/$$*.mag cells/$$*/$$*.cdl) cells/cells.tcl scripts/check_cell.tcl
	@mkdir -p $(@D)
	$(TCLSH) scripts/check_cell.tcl $*
	@touch $@

# Frame the hand-placed layout and write its GDS
build/gds/%.gds build/mag/%.mag: build/check/%.ok $$(wildcard cells/$$*/$$*.mag) tech/template.tcl scripts/magic/frame.tcl scripts/magic/gds.tcl
	@mkdir -p build/log
	CELL=$* $(MAGIC) scripts/magic/gds.tcl </dev/null >build/log/gds_$*.log 2>&1 || { tail -5 build/log/gds_$*.log; exit 1; }
	@grep "^$*: magic drc" build/log/gds_$*.log || true

build/lef/%.lef: build/mag/%.mag scripts/magic/frame.tcl scripts/magic/lef.tcl
	CELL=$* $(MAGIC) scripts/magic/lef.tcl </dev/null >build/log/lef_$*.log 2>&1 || { tail -5 build/log/lef_$*.log; exit 1; }

build/spice/%.spice: build/mag/%.mag scripts/magic/frame.tcl scripts/magic/extract.tcl
	CELL=$* $(MAGIC) scripts/magic/extract.tcl </dev/null >build/log/extract_$*.log 2>&1 || { tail -5 build/log/extract_$*.log; exit 1; }

# Extract every cell the way signoff simulates it
build/extracted/stamp: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/cvg.toml
	@mkdir -p $(@D)
	signoff extract signoff/cvg.toml $(CELLS) >build/log/extract_signoff.log 2>&1 || { tail -5 build/log/extract_signoff.log; exit 1; }
	@touch $@

# A recipe, so that make looks at each netlist again after the extraction
$(EXTRACTED): build/extracted/stamp
	@test -f $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Extract the kit twins from the kit's layout, as the benches compare against them
build/extracted/twins.stamp: signoff/cvg.toml Makefile
	@mkdir -p $(@D) build/log
	signoff extract signoff/cvg.toml $(TWINS) >build/log/extract_twins.log 2>&1 || { tail -5 build/log/extract_twins.log; exit 1; }
	@touch $@

# Characterise one cell at one corner in one ngspice session
CHARACTERISER := char/characterise.tcl char/arcs.tcl char/waveform.tcl char/corners.tcl char/verilog.tcl \
    char/liberty_read.tcl cells/cells.tcl
build/char/%.tcl: build/extracted/$$(notdir $$*).spice $(CHARACTERISER)
	@mkdir -p $(@D)
	$(TCLSH) char/characterise.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $< build/char/$* $@

build/lib/cvg_%.lib: $(LEF) $(foreach cell,$(CELLS),build/char/%/$(cell).tcl) cells/cells.tcl char/liberty.tcl \
    char/corners.tcl
	@mkdir -p $(@D)
	$(TCLSH) char/liberty.tcl -lef build/lef -results build/char/$* $* $@ $(CELLS)

# Models take their specify delays from the typical Liberty
build/verilog/%.v: cells/cells.tcl char/verilog.tcl char/liberty_read.tcl build/lib/cvg_tt_025C_1v80.lib
	@mkdir -p $(@D)
	$(TCLSH) char/verilog.tcl -lib build/lib/cvg_tt_025C_1v80.lib build/verilog $*

# Copy the built views over the committed ones
update: views
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# Sizing study on the schematic, outside CI: one ngspice session per cell and run
SIZING_CELLS := cvg_inv_f_1 cvg_nand2_f_1 cvg_a21oi_f_1 cvg_nor2_h_1 cvg_o21ai_h_1
SIZING_RUNS := $(foreach cell,$(SIZING_CELLS),$(foreach run,$(CORNERS) reference,build/sizing/$(cell)/$(run)/done))

build/sizing/%/done: scripts/sizing.tcl cells/cells.tcl build/extracted/twins.stamp build/extracted/stamp
	$(TCLSH) scripts/sizing.tcl $(if $(filter reference,$(notdir $*)),references $(patsubst %/,%,$(dir $*)),grid $(patsubst %/,%,$(dir $*)) $(notdir $*)) $(@D)
	@touch $@

sizing:
	$(MAKE) -j $$(nproc) $(SIZING_RUNS)
	$(TCLSH) scripts/sizing.tcl report doc/sizing.md build/sizing

# Comparator block: OpenROAD-flow-scripts places and routes the hand-gated netlist.
# The flow's own make runs one job at a time, because under -j it looks for
# 2_1_floorplan.sdc before writing it.
BLOCK := block/comparator
BLOCK_RESULTS := build/block/work/results/sky130hd/comparator/base
BLOCK_SOURCES := $(BLOCK)/netlist/comparator_gated.v $(addprefix $(BLOCK)/flow/,config.mk constraint.sdc dont_touch.tcl) \
    $(wildcard lef/cvg_*.lef) lib/cvg_tt_025C_1v80.lib

block: build/block/6_final.odb

build/block/6_final.odb: $(GDS) $(BLOCK_SOURCES)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"; exit 1; }
	@rm -rf build/block/work
	@mkdir -p build/block build/log
	@start=$$(date +%s); \
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK)/flow/config.mk) \
	    WORK_HOME=$(abspath build/block/work) NUM_CORES=$$(nproc) >build/log/block.log 2>&1 \
	    || { tail -20 build/log/block.log; exit 1; }; \
	echo "block: flow took $$(( $$(date +%s) - start )) s on $$(nproc) cores"
	for ext in odb gds v sdc spef; do cp $(BLOCK_RESULTS)/6_final.$$ext build/block/ || exit 1; done

signoff: views
	signoff run signoff/cvg.toml

unit:
	$(TCLSH) tests/all.tcl

# Sign-off first, unit tests last, so the run ends on the test totals
test: views
	@status=0; \
	start=$$(date +%s); \
	signoff run signoff/cvg.toml || status=1; \
	echo "signoff run: $$(( $$(date +%s) - start )) s"; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
