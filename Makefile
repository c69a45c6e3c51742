# emq: SKY130 standard cells from the 4:2 compressor papers, and their library QA kit

CELLS := emq_xnx2_1 emq_xnx2b_1 emq_mux2_1 emq_cmp42_1
BUILD := build
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
TEMPLATE := $(wildcard template/*.tcl)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)

.PHONY: all layout lef views test check signoff extract clean

all: layout lef

layout: $(GDS)

lef: $(LEF)

# One Magic run per cell writes its .mag, GDS and LEF. Magic's DRC count is printed
# and never stops the build: sign-off's DRC is the gate, and a planted fault must build.
define cell_rule
$(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).tcl $(TEMPLATE)
	@mkdir -p $(BUILD)/log
	EMQ_BUILD=$(BUILD) EMQ_CELL_SOURCE=cells/$(1)/$(1).tcl $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) template/build.tcl > $(BUILD)/log/$(1).layout.log 2>&1 \
		|| { cat $(BUILD)/log/$(1).layout.log; exit 1; }
	@grep '^emq:' $(BUILD)/log/$(1).layout.log
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

# committed copies of the generated views; run after a change, never in CI
views: $(LEF)
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done

extract: layout
	$(SIGNOFF) extract signoff/emq.toml $(CELLS)

test:
	@bash tests/run

signoff: layout
	$(SIGNOFF) run signoff/emq.toml

# what CI runs; each stage prints its wall time
check:
	@start=$$(date +%s); $(MAKE) --no-print-directory test; \
	echo "emq: stage test took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory layout lef; \
	echo "emq: stage layout and LEF took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(SIGNOFF) run signoff/emq.toml; status=$$?; \
	echo "emq: stage sign-off took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
