CELLS := inlat__latch_1 inlat__rdrv_1 inlat__pgen_1 inlat__dfxtp_1 inlat__dfxtp_2 inlat__tap_1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PACKAGE := $(wildcard inlat/*.tcl)
PYTHON := $(or $(PYTHON_EXE),python3)

MACROS := inlat_rf8x8_word inlat_rf8x8_core
SPICE := $(CELLS:%=build/spice/%.spice)
MAG := $(CELLS:%=build/mag/%.mag)
LEF := $(CELLS:%=build/lef/%.lef)
GDS := $(CELLS:%=build/gds/%.gds) $(MACROS:%=build/gds/%.gds) build/gds/inlat_deck_rows.gds
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/inlat__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := mk/characterise.tcl inlat/characterise.tcl inlat/measure.tcl inlat/liberty.tcl inlat/template.tcl

.PHONY: all macro gds readback lib verilog block second test tests deck audits digest-audit label-audit read-scan \
  extraction study feedback-report hier-flat hier-schematic hier-flat-c hier-schematic-c capacitance signoff clean
.DELETE_ON_ERROR:

all: $(SPICE) $(MAG) $(LEF) macro gds readback lib verilog block

macro: $(MACROS:%=build/mag/%.mag)

define cell_rules
build/spice/$(1).spice: cells/$(1)/$(1).sch cells/$(1)/$(1).sym mk/netlist.sh
	mk/netlist.sh $(1) build/spice

build/mag/$(1).mag build/lef/$(1).lef &: cells/$(1)/$(1).tcl build/spice/$(1).spice $(PACKAGE)
	mkdir -p build/log && rm -f build/mag/$(1).mag build/lef/$(1).lef
	$(MAGIC) $$< </dev/null >build/log/$(1).magic 2>&1
	@if grep -q "^Error\|^Usage" build/log/$(1).magic || ! grep -q "^MACRO $(1)$$$$" build/lef/$(1).lef; then \
	  tail -20 build/log/$(1).magic; rm -f build/mag/$(1).mag build/lef/$(1).lef; exit 1; fi
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

define macro_rules
build/spice/$(1).spice: macro/$(1).sch $(foreach c,$(CELLS),cells/$(c)/$(c).sch cells/$(c)/$(c).sym) mk/netlist.sh
	mk/netlist.sh $(1) build/spice macro/$(1).sch

build/mag/$(1).mag: macro/$(1).tcl macro/$(1).floorplan build/spice/$(1).spice $(MAG) $(PACKAGE)
	mkdir -p build/log && rm -f build/mag/$(1).mag
	$(MAGIC) $$< </dev/null >build/log/$(1).magic 2>&1
	@if grep -q "^Error\|^Usage" build/log/$(1).magic || [ ! -f build/mag/$(1).mag ]; then \
	  tail -20 build/log/$(1).magic; rm -f build/mag/$(1).mag; exit 1; fi
endef
$(foreach macro,$(MACROS),$(eval $(call macro_rules,$(macro))))

# the core instantiates the word row from its symbol and tiles its layout
build/spice/inlat_rf8x8_word.spice: macro/inlat_rf8x8_word.sym
build/spice/inlat_rf8x8_core.spice: macro/inlat_rf8x8_word.sch macro/inlat_rf8x8_word.sym
build/mag/inlat_rf8x8_core.mag: build/mag/inlat_rf8x8_word.mag macro/inlat_rf8x8_word.floorplan

gds: $(GDS)

$(GDS) &: mk/gds.tcl $(MAG) $(MACROS:%=build/mag/%.mag) $(PACKAGE)
	mkdir -p build/log && rm -f $(GDS)
	INLAT_LEAVES="$(CELLS)" INLAT_ROWS="$(MACROS)" $(MAGIC) $< </dev/null >build/log/gds.magic 2>&1
	@for file in $(GDS); do if grep -q "^Error\|^Usage" build/log/gds.magic || [ ! -f $$file ]; then \
	  tail -20 build/log/gds.magic; rm -f $(GDS); exit 1; fi; done

# read-back of the core: its GDS with contacts as via cells and a leaf
# library GDS, read in that order into a fresh magic; the sign-off judges the
# cells saved under build/readback, and each audit is a target of its own
READBACK := build/readback
READBACK_GDS := $(READBACK)/inlat_leaves.gds $(READBACK)/inlat_rf8x8_core.gds
VIA_CELLS := $$$$*$$$$

readback: $(READBACK)/inlat_rf8x8_core.mag

$(READBACK_GDS) &: mk/stream.tcl $(MAG) $(MACROS:%=build/mag/%.mag) $(PACKAGE)
	mkdir -p build/log && rm -f $(READBACK_GDS)
	INLAT_TOP=inlat_rf8x8_core INLAT_LEAVES="$(CELLS)" $(MAGIC) $< </dev/null >build/log/stream.magic 2>&1
	@for file in $(READBACK_GDS); do if grep -q "^Error\|^Usage" build/log/stream.magic || [ ! -f $$file ]; then \
	  tail -20 build/log/stream.magic; rm -f $(READBACK_GDS); exit 1; fi; done

# the read finishes whatever it meets, so that every check sees its result
$(READBACK)/inlat_rf8x8_core.mag: mk/readback.tcl $(READBACK_GDS)
	INLAT_READ="$(READBACK_GDS)" INLAT_TOP=inlat_rf8x8_core INLAT_FOLDER=$(READBACK) INLAT_FLATGLOB='$(VIA_CELLS)' \
	  $(MAGIC) $< </dev/null >$(READBACK)/read.log 2>&1
	@if ! grep -q "^readback finished" $(READBACK)/read.log || [ ! -f $@ ]; then tail -20 $(READBACK)/read.log; exit 1; fi

audits: digest-audit label-audit read-scan

digest-audit: $(READBACK_GDS)
	$(PYTHON) inlat/gds_audit.py digest --list $(READBACK)/digests $^

label-audit: $(READBACK)/inlat_leaves.gds
	$(PYTHON) inlat/gds_audit.py labels --symbols cells --skip '$(VIA_CELLS)' $<

read-scan: $(READBACK)/inlat_rf8x8_core.mag
	$(PYTHON) inlat/gds_audit.py scan --log $(READBACK)/read.log --folder $(READBACK) --top inlat_rf8x8_core \
	  --rows inlat_rf8x8_word --leaves $(CELLS)

# extraction study of the read-back core: hierarchical and flat netlists,
# each cell's feedback, and netgen's comparisons, each a target of its own
EXTRACTION := build/extraction
KIT_NETGEN := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CORE_NETLISTS := $(foreach view,hier hier_c hoff hoff_c flat flat_c,$(EXTRACTION)/inlat_rf8x8_core_$(view).spice)

extraction: $(CORE_NETLISTS)

$(CORE_NETLISTS) &: mk/extraction.tcl $(READBACK)/inlat_rf8x8_core.mag
	mkdir -p $(EXTRACTION) && rm -f $(CORE_NETLISTS)
	INLAT_FOLDER=$(READBACK) INLAT_TOP=inlat_rf8x8_core INLAT_OUT=$(EXTRACTION) \
	  $(MAGIC) $< </dev/null >$(EXTRACTION)/extraction.log 2>&1
	@if ! grep -q "^extraction finished" $(EXTRACTION)/extraction.log; then \
	  tail -20 $(EXTRACTION)/extraction.log; rm -f $(CORE_NETLISTS); exit 1; fi

study: feedback-report hier-flat hier-schematic hier-flat-c hier-schematic-c capacitance

feedback-report: $(CORE_NETLISTS) macro/feedback_explanations.txt
	$(PYTHON) inlat/extraction.py feedback --folder $(EXTRACTION) --explanations macro/feedback_explanations.txt \
	  --cells $(CELLS) $(MACROS) inlat_rf8x8_core_flat --report $(EXTRACTION)/feedback.txt --summary reports/extraction_feedback.txt

# netgen's lvs of two netlists with a setup file, judged by its final result
# and, given the judge's options, by every cell
define compare
$(1): $(2) $(4) $(5)
	cd $(EXTRACTION) && netgen -batch lvs "$(abspath $(2)) inlat_rf8x8_core" "$(abspath $(4)) $(3)" $(abspath $(5)) $(1).out $(6) >$(1).log 2>&1
	$(PYTHON) inlat/extraction.py netgen $(7) $(EXTRACTION)/$(1).out
endef
$(eval $(call compare,hier-flat,$(EXTRACTION)/inlat_rf8x8_core_hier.spice,inlat_rf8x8_core_flat,$(EXTRACTION)/inlat_rf8x8_core_flat.spice,$(KIT_NETGEN)))

# every leaf that holds devices is matched as a cell; the tap holds none, so
# it has no subcircuit in the extraction and netgen flattens its empty one
DEVICE_LEAVES := $(filter-out inlat__tap_1,$(CELLS))
$(eval $(call compare,hier-schematic,$(EXTRACTION)/inlat_rf8x8_core_hier.spice,inlat_rf8x8_core,build/spice/inlat_rf8x8_core.spice,$(KIT_NETGEN),\
  -noflatten="$(DEVICE_LEAVES)",--cells --empty inlat__tap_1 --netlist build/spice/inlat_rf8x8_core.spice))
$(eval $(call compare,hier-flat-c,$(EXTRACTION)/inlat_rf8x8_core_hier_c.spice,inlat_rf8x8_core_flat,$(EXTRACTION)/inlat_rf8x8_core_flat_c.spice,mk/netgen_parasitic.tcl))
$(eval $(call compare,hier-schematic-c,$(EXTRACTION)/inlat_rf8x8_core_hier_c.spice,inlat_rf8x8_core,build/spice/inlat_rf8x8_core.spice,mk/netgen_parasitic.tcl))

# per-net capacitance of the hierarchical extraction, written with hierarchy
# off, against the flat one, with nets paired through their devices, a miss
# standing on the pending list; then one write bitline against a hand figure
capacitance: $(CORE_NETLISTS) inlat/capacitance.py inlat/bitline.py signoff/pending
	$(PYTHON) inlat/capacitance.py --folder $(EXTRACTION) --top inlat_rf8x8_core --flat inlat_rf8x8_core_flat \
	  --hier $(EXTRACTION)/inlat_rf8x8_core_hoff_c.spice --flat-netlist $(EXTRACTION)/inlat_rf8x8_core_flat_c.spice \
	  --hierarchical $(EXTRACTION)/inlat_rf8x8_core_hier_c.spice --ground VGND --ground VSUBS \
	  --table $(EXTRACTION)/capacitance.txt --summary reports/capacitance.txt --pending signoff/pending
	$(PYTHON) inlat/bitline.py --folder $(READBACK) --top inlat_rf8x8_core --net data0/Q \
	  --netlist $(EXTRACTION)/inlat_rf8x8_core_hoff_c.spice --lef $(TECH_LEF) --tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech \
	  --scratch build/capacitance_bitline

# characterisation of the netlists that signoff extract writes
$(EXTRACTED) &: $(MAG) $(SPICE) signoff/inlat_cells.toml
	signoff extract signoff/inlat_cells.toml

lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTERISER) $(foreach c,$(CELLS),cells/$(c)/$(c).cell) signoff/inlat_cells.limits.toml
	tclsh mk/characterise.tcl build/lib $(CELLS)

# the committed typical library gives the models their delays
verilog: $(VERILOG)

$(VERILOG) &: lib/inlat__tt_025C_1v80.lib mk/verilog.tcl inlat/verilog.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	tclsh mk/verilog.tcl lib/inlat__tt_025C_1v80.lib build/verilog $(CELLS)

# routed block of the row cells
BLOCK := build/block/inlat_cells_block
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

block: $(BLOCK).gds build/block/timing.log

$(BLOCK).odb $(BLOCK).def &: block/route.tcl block/views.tcl block/violations.tcl block/inlat_cells_block.v $(LEF) lef/inlat7t.lef lib/inlat__tt_025C_1v80.lib
	mkdir -p build/block && rm -f $(BLOCK).odb $(BLOCK).def
	@if ! openroad -no_init -exit $< >build/block/route.log 2>&1; then \
	  tail -20 build/block/route.log; rm -f $(BLOCK).odb $(BLOCK).def; exit 1; fi
	cat $(BLOCK).summary

$(BLOCK).gds: $(BLOCK).def block/stream.py block/layers.map $(GDS) $(LEF) lef/inlat7t.lef
	$(PYTHON) block/stream.py --def $< --out $@ --lef $(TECH_LEF) --lef lef/inlat7t.lef \
	  $(LEF:%=--lef %) $(CELLS:%=--gds build/gds/%.gds)

build/block/timing.log: block/timing.tcl block/views.tcl $(BLOCK).odb lib/inlat__tt_025C_1v80.lib
	@if ! openroad -no_init -exit $< >$@.part 2>&1; then tail -20 $@.part; exit 1; fi
	mv $@.part $@
	grep "^worst slack\|^tns" $@

# second simulations of the figures that the sign-off does not simulate
second: $(EXTRACTED)
	tclsh mk/second_simulation.tcl

test: tests deck audits study signoff

tests: all
	tclsh tests/all.tcl

deck: gds $(BLOCK).gds
	$(PYTHON) inlat/template_deck.py $(GDS) $(BLOCK).gds

signoff: all
	signoff run signoff/inlat_cells.toml
	signoff run signoff/inlat_rf8x8.toml

clean:
	rm -rf build
