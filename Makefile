# ------------------------------------------------------------------------------
# Makefile    Views, characterisation and sign-off of ignis
# ------------------------------------------------------------------------------

CELLS   := TAP FILL1 FILL2 INV_X1 INV_X4 BUF_X4 TIE_X1 FAM_X1 FAH_X1 FAHN_X1 DFFR_X1
# Flip-flops of CELLS, characterised by the sequential searches
FLOPS   := DFFR_X1
CORNERS := tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ignis.toml

BUILD   := build
VIEWS   := $(BUILD)/views

# Parallel runs come from make -j, so every ngspice session keeps to one thread.
export OMP_NUM_THREADS := 1

# Each slow step prints its own time, as CI reports it.
timed = @start=$$(date +%s); $(2) || exit $$?; echo "=== $(1): $$(( $$(date +%s) - start )) s"

.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

TEMPLATE   := tech/template.toml
SCHEMATICS := $(CELLS:%=cdl/%.cdl)
DESCRIBED  := ignis/__init__.py ignis/cdl.py ignis/template.py $(wildcard ignis/cells/*.py)
DRAWER     := $(DESCRIBED) ignis/build.py ignis/layout.py ignis/magic.py ignis/lef.py
CHARACTER  := $(DESCRIBED) ignis/characterise.py
WRITERS    := ignis/liberty.py ignis/libread.py

# ------------------------------------------------------------------------------
# Built files
# ------------------------------------------------------------------------------

MAG       := $(CELLS:%=$(VIEWS)/mag/%.mag)
LEF       := $(CELLS:%=$(VIEWS)/lef/%.lef) $(VIEWS)/lef/ignis_core.lef
TRACKS    := $(VIEWS)/tech/ignis.tracks
GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_4 \
             sky130_fd_sc_hd__dfrbp_1
KIT_EXTRACTED := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
CHAR      := $(foreach cell,$(CELLS),$(CORNERS:%=$(BUILD)/char/$(cell)/%.json))
LIB       := $(CORNERS:%=$(VIEWS)/lib/ignis__%.lib)
VERILOG   := $(CELLS:%=$(VIEWS)/verilog/%.v)
DATASHEET := $(CELLS:%=$(VIEWS)/doc/datasheet/%.rst)
BENCHES   := $(VIEWS)/benches/reference.sp $(VIEWS)/benches/drive.sp $(VIEWS)/benches/flop.sp
DOCUMENT  := doc/references/full-adder-layout-style-and-parasitics.txt
SIZING    := doc/sizing/BUF_X4.tsv
FLOP_SIZING := doc/sizing/DFFR_X1.tsv

.PHONY: all views gds extract char lib verilog datasheet benches platform block test update reference drive flop clean

all: views gds lib verilog datasheet benches block

views: $(MAG) $(LEF) $(TRACKS)
gds: $(GDS)
extract: $(EXTRACTED) $(KIT_EXTRACTED)
char: $(CHAR)
lib: $(LIB)
verilog: $(VERILOG)
datasheet: $(DATASHEET)
benches: $(BENCHES)

# ------------------------------------------------------------------------------
# Layout, abstracts and tracks
# ------------------------------------------------------------------------------

# One drawing run a cell, so make -j draws cells side by side.
$(VIEWS)/mag/%.mag $(VIEWS)/lef/%.lef &: $(TEMPLATE) cdl/%.cdl $(DRAWER)
	$(call timed,views $*,$(PYTHON) -m ignis.build views $* --out $(VIEWS))

$(VIEWS)/lef/ignis_core.lef $(TRACKS) &: $(TEMPLATE) ignis/build.py ignis/lef.py ignis/template.py
	$(PYTHON) -m ignis.build site --out $(VIEWS)

# GDS and extraction read the committed layout, the one that signoff judges.
$(BUILD)/gds/%.gds: mag/%.mag ignis/magic.py
	$(call timed,gds $*,$(PYTHON) -m ignis.build gds $*)

# One extraction run for every cell, since signoff keeps one work folder.
$(EXTRACTED) &: $(CELLS:%=mag/%.mag) $(SCHEMATICS) $(CONFIG)
	$(call timed,extract,$(SIGNOFF) extract $(CONFIG))

# The reference and drive benches and their tests simulate the kit's cells from the same extraction.
$(KIT_EXTRACTED) &: $(CONFIG)
	$(call timed,extract kit cells,$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS))

# ------------------------------------------------------------------------------
# Characterisation, one ngspice session for each cell and corner
# ------------------------------------------------------------------------------

define characterise
$(BUILD)/char/%/$(1).json: $(BUILD)/extracted/%.spice $(CHARACTER)
	$$(call timed,characterise $$* $(1),$(PYTHON) -m ignis.characterise $$* $(1))
endef

$(foreach corner,$(CORNERS),$(eval $(call characterise,$(corner))))

define sequential
$(BUILD)/char/$(1)/$(2).json: $(BUILD)/extracted/$(1).spice cdl/$(1).cdl $(CHARACTER) ignis/sequential.py
	$$(call timed,characterise $(1) $(2),$(PYTHON) -m ignis.sequential $(1) $(2))
endef

$(foreach flop,$(FLOPS),$(foreach corner,$(CORNERS),$(eval $(call sequential,$(flop),$(corner)))))

# ------------------------------------------------------------------------------
# Liberty, Verilog and datasheets
# ------------------------------------------------------------------------------

define liberty
$(VIEWS)/lib/ignis__$(1).lib: $(CELLS:%=$(BUILD)/char/%/$(1).json) $(WRITERS) $(CELLS:%=lef/%.lef)
	$$(call timed,liberty $(1),$(PYTHON) -m ignis.liberty $(1) --out $(VIEWS)/lib)
endef

$(foreach corner,$(CORNERS),$(eval $(call liberty,$(corner))))

$(VERILOG) &: $(LIB) ignis/verilog.py $(WRITERS)
	$(PYTHON) -m ignis.verilog --lib $(VIEWS)/lib/ignis__tt_025C_1v80.lib --out $(VIEWS)/verilog

$(DATASHEET) &: $(LIB) $(CHAR) $(SCHEMATICS) doc/reference.csv doc/drive.csv doc/flop.csv $(SIZING) \
                $(FLOP_SIZING) $(DOCUMENT) ignis/datasheet.py ignis/reference.py ignis/drive.py ignis/flop.py \
                ignis/buffer_sizing.py ignis/flop_sizing.py $(WRITERS)
	$(PYTHON) -m ignis.datasheet $(foreach corner,$(CORNERS),--lib $(corner)=$(VIEWS)/lib/ignis__$(corner).lib) \
	    --char $(BUILD)/char --reference doc/reference.csv --drive doc/drive.csv --flop doc/flop.csv \
	    --out $(VIEWS)/doc/datasheet

# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

$(VIEWS)/benches/reference.sp: $(SCHEMATICS) $(DESCRIBED) ignis/reference.py ignis/characterise.py
	$(PYTHON) -m ignis.reference deck --out $@

$(VIEWS)/benches/drive.sp: $(SCHEMATICS) $(DESCRIBED) ignis/drive.py ignis/reference.py
	$(PYTHON) -m ignis.drive deck --out $@

$(VIEWS)/benches/flop.sp: $(SCHEMATICS) $(DESCRIBED) ignis/flop.py ignis/reference.py
	$(PYTHON) -m ignis.flop deck --out $@

# ------------------------------------------------------------------------------
# Platform and routed block
# ------------------------------------------------------------------------------

PLATFORM  := $(BUILD)/platform/ignis
BLOCK     := $(BUILD)/block/rowtest
ROUTED    := $(BLOCK)/results/ignis/rowtest/base
FLOW_MAKE  = $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/rowtest/config.mk \
             WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(FLOW_CORES)
FLOW_CORES ?= 2

platform: $(PLATFORM)/config.mk
block: $(ROUTED)/6_final.gds

$(PLATFORM)/config.mk: $(wildcard platform/ignis/*) $(TEMPLATE) $(wildcard lef/*.lef) $(wildcard lib/*.lib) \
                       $(GDS) ignis/platform.py
	$(PYTHON) -m ignis.platform assemble --out $(PLATFORM)

# The block is routed afresh from its netlist every time, so no result is reused.
# The flow's own make runs serially: under a parallel make it asks for
# 2_1_floorplan.sdc before the floorplan step has written it.
$(ROUTED)/6_final.gds: $(PLATFORM)/config.mk $(wildcard block/rowtest/*) ignis/netlist.py
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(call timed,block,cd $(BLOCK) && $(FLOW_MAKE) > flow.log 2>&1 || { tail -40 flow.log; exit 1; })
	$(PYTHON) -m ignis.netlist $(ROUTED)/6_final.v $(ROUTED)/6_final.def

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# signoff exits 0 on SIGNOFF OPEN, when every failure is on signoff/pending.
test: all $(KIT_EXTRACTED)
	$(call timed,pytest,$(PYTHON) -m pytest)
	$(call timed,signoff,$(SIGNOFF) run $(CONFIG))

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

# Characterisation reads the committed layout, so the layout goes first.
update: views
	mkdir -p mag lef tech
	cp $(MAG) mag/
	cp $(LEF) lef/
	cp $(TRACKS) tech/
	$(MAKE) all
	mkdir -p lib verilog doc/datasheet benches
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEET) doc/datasheet/
	cp $(BENCHES) benches/

# After a change to the adders, the committed deck runs again at every corner and
# its figures go to doc/reference.csv and the datasheets. The tree must be
# committed first, since the results file names the commit of the run.
RUNS := $(BUILD)/signoff/ignis.sim.reference/spec/reference

# signoff sim exits 1 when a row is missed, which is a result to record here.
# Any other failure stops the recipe, and record refuses a run that lacks a figure.
reference: $(KIT_EXTRACTED)
	$(call timed,reference bench,$(SIGNOFF) sim $(CONFIG) reference > $(BUILD)/reference.log \
	    || { test $$? -eq 1 && grep -q '^row .* missed: ' $(BUILD)/reference.log; })
	$(PYTHON) -m ignis.reference record --runs $(RUNS)
	$(MAKE) datasheet
	cp $(DATASHEET) doc/datasheet/

# The drive bench gates no row, so any failure of its run stops the recipe.
drive: $(KIT_EXTRACTED)
	$(call timed,drive bench,$(SIGNOFF) sim $(CONFIG) drive > $(BUILD)/drive.log)
	$(PYTHON) -m ignis.drive record --runs $(BUILD)/signoff/ignis.sim.drive/spec/drive
	$(MAKE) datasheet
	cp $(DATASHEET) doc/datasheet/

# The flop bench gates no row either, and runs at all three corners.
flop: $(KIT_EXTRACTED)
	$(call timed,flop bench,$(SIGNOFF) sim $(CONFIG) flop > $(BUILD)/flop.log)
	$(PYTHON) -m ignis.flop record --runs $(BUILD)/signoff/ignis.sim.flop/spec/flop
	$(MAKE) datasheet
	cp $(DATASHEET) doc/datasheet/

clean:
	rm -rf $(BUILD)
