# emq: SKY130 standard cells from the 4:2 compressor papers, and their library QA kit

LIBRARY_CELLS := emq_xnx2_1 emq_xnx2b_1 emq_mux2_1 emq_cmp42_1 emq_dfbbp_1
BUILD := build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
TEMPLATE := $(wildcard template/*.tcl)
CHARACTERISER := $(wildcard char/*.tcl) char/run.sh
SPEC := signoff/emq.limits.toml
CORNERS := tt ss
LIBRARY_tt := emq_tt_025C_1v80
LIBRARY_ss := emq_ss_100C_1v60

CELL_GDS := $(LIBRARY_CELLS:%=$(BUILD)/gds/%.gds)
CELL_LEF := $(LIBRARY_CELLS:%=$(BUILD)/lef/%.lef)
NETLISTS := $(LIBRARY_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(LIBRARY_$(corner)).lib)
MODELS := $(LIBRARY_CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all layout lef char verilog views test check signoff extract block block-test block-timing \
	qa qa-kit qa-compare kit-review clean

all: layout lef qa

layout: $(CELL_GDS)

lef: $(CELL_LEF)

# One Magic run per cell writes its .mag, GDS and LEF. Magic's DRC count is printed
# and never stops the build: sign-off's DRC is the gate, and a planted fault must build.
# Magic 8.3.629 writes no cut layers into a LEF, so template/lef_cuts.py adds the cuts
# of the GDS, to their pins or as obstructions, for a router's vias to see.
define cell_rule
$(BUILD)/gds/$(1).gds $(BUILD)/lef_magic/$(1).lef &: cells/$(1)/$(1).tcl $(TEMPLATE)
	@mkdir -p $(BUILD)/log
	EMQ_BUILD=$(BUILD) EMQ_CELL_SOURCE=cells/$(1)/$(1).tcl $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) template/build.tcl > $(BUILD)/log/$(1).layout.log 2>&1 \
		|| { cat $(BUILD)/log/$(1).layout.log; exit 1; }
	@grep '^emq:' $(BUILD)/log/$(1).layout.log
endef
$(foreach cell,$(LIBRARY_CELLS),$(eval $(call cell_rule,$(cell))))

$(BUILD)/lef/%.lef: $(BUILD)/lef_magic/%.lef $(BUILD)/gds/%.gds template/lef_cuts.py
	@mkdir -p $(BUILD)/lef
	$(PYTHON_EXE) template/lef_cuts.py $(BUILD)/gds/$*.gds $(BUILD)/lef_magic/$*.lef $@

extract: $(NETLISTS)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	$(SIGNOFF) extract signoff/emq.toml $* > $(BUILD)/log/$*.extract.log 2>&1 \
		|| { cat $(BUILD)/log/$*.extract.log; exit 1; }

# One deck per corner, cell and input pin, and one for the cell's states, each run by
# one ngspice in its own folder; make -j runs them side by side.
define deck_rule
$(BUILD)/char/$(1)/$(2)/$(3)/result.txt: $(BUILD)/extracted/$(2).spice $(CHARACTERISER) $(SPEC)
	@tclsh char/char.tcl deck $(SPEC) $(1) $(2) $(3) $(BUILD)/char/$(1)/$(2)/$(3)/deck.sp
	@char/run.sh $(BUILD)/char/$(1)/$(2)/$(3)
endef
$(foreach cell,$(LIBRARY_CELLS),$(eval PARTS_$(cell) := $(shell tclsh char/char.tcl parts $(cell))))
$(foreach corner,$(CORNERS),$(foreach cell,$(LIBRARY_CELLS),$(foreach part,$(PARTS_$(cell)),\
	$(eval $(call deck_rule,$(corner),$(cell),$(part))))))

results = $(foreach cell,$(LIBRARY_CELLS),$(foreach part,$(PARTS_$(cell)),$(BUILD)/char/$(1)/$(cell)/$(part)/result.txt))

define liberty_rule
$(BUILD)/lib/$(LIBRARY_$(1)).lib: $(call results,$(1)) $(CELL_LEF)
	tclsh char/char.tcl liberty $(SPEC) $(1) $(BUILD)/char/$(1) $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call liberty_rule,$(corner))))

char: $(LIBERTY)

define verilog_rule
$(BUILD)/verilog/$(1).v: cells/$(1)/$(1).functional.v $(BUILD)/lib/$(LIBRARY_tt).lib $(CHARACTERISER)
	tclsh char/char.tcl verilog $(1) $(BUILD)/lib/$(LIBRARY_tt).lib $$@
endef
$(foreach cell,$(LIBRARY_CELLS),$(eval $(call verilog_rule,$(cell))))

verilog: $(MODELS)

# committed copies of the generated views; run after a change, never in CI
views: $(CELL_LEF) $(LIBERTY) $(MODELS) qa
	@for cell in $(LIBRARY_CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	@for cell in $(LIBRARY_CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; done
	@mkdir -p lib && cp $(LIBERTY) lib/
	@mkdir -p reports && cp $(BUILD)/qa/summary.txt reports/qa_summary.txt

# The block: one column of an 8 by 8 multiplier's reduction tree, through ORFS on the
# sky130hd platform from synthesis to the final GDS, with our LEF and GDS as drawn now
# and our committed Liberty (block/config.mk). Only build/block/ is written.
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/results/sky130hd/column/base
BLOCK_SOURCES := block/config.mk block/constraint.sdc block/rtl/column.v $(wildcard block/flow/*.tcl)
BLOCK_CORES ?= $(shell nproc)
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIBERTY_tt := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LIBERTY_ss := $(KIT_HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

block: $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.v \
$(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/1_2_yosys.v &: \
		$(BLOCK_SOURCES) $(CELL_GDS) $(CELL_LEF) lib/$(LIBRARY_tt).lib
	@rm -rf $(BLOCK)/results $(BLOCK)/logs $(BLOCK)/objects $(BLOCK)/reports
	@mkdir -p $(BLOCK)
	@start=$$(date +%s); cd $(BLOCK) && env -u MAKEFLAGS -u MFLAGS EMQ_ROOT=$(CURDIR) \
		$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(BLOCK_CORES) > flow.log 2>&1 \
		|| { tail -40 flow.log; echo "emq: the block's flow failed, log in $(BLOCK)/flow.log"; exit 1; }; \
		echo "emq: block flow took $$(( $$(date +%s) - start )) s"
	@grep '^emq:' $(BLOCK)/flow.log

# The testbench on the synthesised and the final netlist: every input pattern against
# the behavioural model, with our models (with specify) and the kit's.
BLOCK_NETLIST_synth := $(BLOCK_RESULTS)/1_2_yosys.v
BLOCK_NETLIST_final := $(BLOCK_RESULTS)/6_final.v
BLOCK_MODELS := $(foreach cell,$(LIBRARY_CELLS),cells/$(cell)/$(cell).v) $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v

block-test: $(BLOCK)/test_synth.txt $(BLOCK)/test_final.txt

$(BLOCK)/test_%.txt: $(BLOCK_RESULTS)/6_final.gds block/tb/column_tb.v block/tb/column_model.v $(BLOCK_MODELS)
	iverilog -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY= -o $(BLOCK)/test_$*.vvp \
		block/tb/column_tb.v block/tb/column_model.v $(BLOCK_NETLIST_$*) $(BLOCK_MODELS) \
		> $(BLOCK)/test_$*.log 2>&1 || { cat $(BLOCK)/test_$*.log; exit 1; }
	vvp -n $(BLOCK)/test_$*.vvp > $(BLOCK)/test_$*.log 2>&1 || { cat $(BLOCK)/test_$*.log; exit 1; }
	@grep '^column_tb:' $(BLOCK)/test_$*.log | sed 's/^/emq: $* netlist: /'
	@grep -q '^column_tb: PASS' $(BLOCK)/test_$*.log && cp $(BLOCK)/test_$*.log $@

.SECONDEXPANSION:

# OpenSTA at tt and ss on the final netlist with its parasitics; block/slack.tcl fails
# on a negative slack or a missing report line
block-timing: $(CORNERS:%=$(BLOCK)/timing_%.txt) block/slack.tcl
	tclsh block/slack.tcl $(foreach corner,$(CORNERS),$(corner)=$(BLOCK)/timing_$(corner).txt)

$(BLOCK)/timing_%.txt: $(BLOCK_RESULTS)/6_final.gds block/timing.tcl lib/$$(LIBRARY_$$*).lib
	EMQ_CORNER=$* EMQ_LIBERTY="$(KIT_LIBERTY_$*) lib/$(LIBRARY_$*).lib" \
		EMQ_NETLIST=$(BLOCK_RESULTS)/6_final.v EMQ_SPEF=$(BLOCK_RESULTS)/6_final.spef \
		EMQ_SDC=block/constraint.sdc sta -no_init -no_splash -exit block/timing.tcl \
		> $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# QA kit: qa/run.tcl in Magic on a GDS and its cells, one report per cell and check
# under the output folder, then qa/summary.tcl gathers and judges them. The runner
# exits 1 on a finding and 2 when a check cannot run; only the latter stops its rule,
# so the summary step sees every cell. Our cells are judged with their committed LEF.
QA_SOURCES := $(wildcard qa/*.tcl)
QA_RUN := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) qa/run.tcl
KIT_GDS := $(KIT_HD)/gds/sky130_fd_sc_hd.gds
KIT_LEFS := $(KIT_HD)/lef/sky130_fd_sc_hd.lef $(KIT_HD)/lef/sky130_ef_sc_hd.lef
COMPARE_CELLS := $(foreach cell,xnor2_1 mux2_1 fa_1 dfbbp_1 dfrtp_1 dfstp_1 tapvpwrvgnd_1,sky130_fd_sc_hd__$(cell))
QA_BATCHES ?= 16
CELLS ?= $(LIBRARY_CELLS)

# run_qa OUT LOG ARGUMENTS: the runner, its log kept, a status of 2 fatal
define run_qa
	@mkdir -p $(1) $(BUILD)/log
	@$(QA_RUN) $(3) > $(2) 2>&1; status=$$?; \
		if [ $$status -gt 1 ]; then cat $(2); echo "emq: the QA kit could not run, log in $(2)"; exit 1; fi
endef

ifeq ($(GDS),)
qa: $(CELLS:%=$(BUILD)/qa/%/summary.txt)
	@tclsh qa/summary.tcl $(BUILD)/qa $(CELLS)

define qa_rule
$(BUILD)/qa/$(1)/summary.txt: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).lef cells/$(1)/$(1).cdl $(QA_SOURCES)
	$$(call run_qa,$(BUILD)/qa,$(BUILD)/log/$(1).qa.log,--lef cells/$(1)/$(1).lef --schematic cells/$(1)/$(1).cdl $(BUILD)/gds/$(1).gds $(BUILD)/qa $(1))
endef
$(foreach cell,$(LIBRARY_CELLS),$(eval $(call qa_rule,$(cell))))
else
# another group's cells: make qa GDS=FILE LEF="FILES" CELLS="..." [CDL=FILE]
QA_OTHER := $(BUILD)/qa-$(basename $(notdir $(GDS)))
qa:
	$(call run_qa,$(QA_OTHER),$(QA_OTHER)/run.log,$(foreach lef,$(LEF),--lef $(lef)) $(if $(CDL),--schematic $(CDL)) $(GDS) $(QA_OTHER) $(CELLS))
	@tclsh qa/summary.tcl $(QA_OTHER) $(CELLS)
endif

# the kit's hd library in batches, each Magic reading the GDS once; findings are
# reported, and only a check that cannot run fails
qa-kit: $(foreach batch,$(shell seq 1 $(QA_BATCHES)),$(BUILD)/qa-kit/batch-$(batch).done)
	@tclsh qa/summary.tcl --fail-on error --gds $(KIT_GDS) $(BUILD)/qa-kit

$(BUILD)/qa-kit/batch-%.done: $(QA_SOURCES)
	$(call run_qa,$(BUILD)/qa-kit,$(BUILD)/qa-kit/batch-$*.log,--all --batch $*/$(QA_BATCHES) $(foreach lef,$(KIT_LEFS),--lef $(lef)) $(KIT_GDS) $(BUILD)/qa-kit)
	@touch $@

# the findings on the kit's cells as a document, after make qa-kit; not in CI
kit-review: qa-kit
	tclsh qa/kit_review.tcl $(BUILD)/qa-kit "make qa-kit at commit $$(git rev-parse --short HEAD)" > doc/kit_review.md

# the six comparison cells and the tap cell, as CI runs them
qa-compare: $(BUILD)/qa-compare/run.done
	@tclsh qa/summary.tcl --fail-on error $(BUILD)/qa-compare $(COMPARE_CELLS)

$(BUILD)/qa-compare/run.done: $(QA_SOURCES)
	$(call run_qa,$(BUILD)/qa-compare,$(BUILD)/qa-compare/run.log,$(foreach lef,$(KIT_LEFS),--lef $(lef)) $(KIT_GDS) $(BUILD)/qa-compare $(COMPARE_CELLS))
	@touch $@

test:
	@bash tests/run

signoff: layout
	$(SIGNOFF) run signoff/emq.toml

# What CI runs; each stage prints its wall time. Characterisation starts as each cell's
# layout is extracted, and the block as soon as every layout is built, so both share the
# layout stage. The QA kit then judges our cells and the seven kit cells.
check:
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory test || status=$$?; \
	echo "emq: stage test took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory layout lef char verilog block block-test block-timing || status=$$?; \
	echo "emq: stage layout, LEF, characterisation and block took $$(( $$(date +%s) - start )) s"; exit $$status
	@awk '{ cpu += $$3 + $$4; decks++; if (decks == 1 || $$1 < first) first = $$1; if ($$2 > last) last = $$2 } \
	END { printf "emq: characterisation took %.0f core-seconds in %d decks, %.0f s from the first deck to the last\n", \
	cpu, decks, last - first }' $(BUILD)/char/*/*/*/cpu.txt
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory qa qa-compare || status=$$?; \
	echo "emq: stage QA took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(SIGNOFF) run signoff/emq.toml; status=$$?; \
	echo "emq: stage sign-off took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
