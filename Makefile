# Evtrak library build

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := evt_inv_1 evt_tgsel_1 evt_nsel_1 evt_ebufn_1 evt_tap
FILLS := evt_fill_1 evt_fill_2 evt_fill_4
ALL_CELLS := $(CELLS) $(FILLS)

GDS := $(ALL_CELLS:%=build/gds/%.gds)
LEF := $(ALL_CELLS:%=build/lef/%.lef)
DRAWING := cells/common.tcl template/template.tcl

# Liberty corners, from the configuration and the locked limits file that it includes
CORNER_FILES := signoff/evtrak.toml signoff/evtrak.limits.toml
CORNERS := $(shell tclsh char/corners.tcl signoff/evtrak.toml)
ifeq ($(CORNERS),)
$(error no corners read from signoff/evtrak.toml)
endif
VERILOG_CORNER := typ_1p20V_25C
EXTRACTED := $(ALL_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/evtrak_%.lib)
VERILOG := $(ALL_CELLS:%=build/verilog/%.v)
CHAR := $(addprefix char/,char.tcl settings.tcl corners.tcl logic.tcl cells.tcl spice.tcl measure.tcl screen.tcl)

# block flow
BLOCK := build/block
ifeq ($(FLOW_HOME),)
$(error FLOW_HOME must name the OpenROAD-flow-scripts flow folder, for the ihp-sg13g2 layer map)
endif
PYTHON_EXE ?= python3
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map

.PHONY: all cells lib block decks kit-report porosity-report compare views check test signoff pending clean
.DELETE_ON_ERROR:

all: cells build/template/evt_site.lef lib block decks

cells: $(GDS) $(LEF)

# run one generator, keeping its log and showing the end of it on failure
define draw
	@mkdir -p build/log
	@echo "magic: $(basename $(notdir $<))"
	@log=build/log/$(basename $(notdir $<)).log; \
	$(MAGIC) $< </dev/null >$$log 2>&1 || { tail -20 $$log; exit 1; }
endef

# one Magic run draws a cell and writes its GDS and LEF
build/gds/%.gds build/lef/%.lef &: cells/%.tcl $(DRAWING)
	$(draw)

$(FILLS:%=build/gds/%.gds) $(FILLS:%=build/lef/%.lef) &: cells/evt_fill.tcl $(DRAWING)
	$(draw)

build/template/evt_site.lef: template/site_lef.tcl template/template.tcl
	tclsh $< $@

# one extraction run writes every netlist that characterisation simulates
$(EXTRACTED) &: $(GDS) $(ALL_CELLS:%=cells/%.spice) signoff/evtrak.toml
	@mkdir -p build/log
	signoff extract signoff/evtrak.toml $(ALL_CELLS) >build/log/extract.log 2>&1 || { cat build/log/extract.log; exit 1; }

# one side-state screen per cell, at the screen corner of char/settings.tcl, whose choice
# every corner takes
build/char/screen/%.dict: build/extracted/%.spice $(CHAR) $(CORNER_FILES)
	@mkdir -p build/log/char
	@log=build/log/char/$*_screen.log; \
	tclsh char/char.tcl $* screen >$$log 2>&1 || { tail -20 $$log; exit 1; }; \
	tail -1 $$log

# one characterisation run per cell and corner, then one library per corner
define corner_rules
build/char/$(1)/%.dict: build/extracted/%.spice build/lef/%.lef build/char/screen/%.dict $$(CHAR) $$(CORNER_FILES)
	@mkdir -p build/log/char
	@log=build/log/char/$$*_$(1).log; \
	tclsh char/char.tcl $$* $(1) >$$$$log 2>&1 || { tail -20 $$$$log; exit 1; }; \
	tail -1 $$$$log

build/lib/evtrak_$(1).lib: $(ALL_CELLS:%=build/char/$(1)/%.dict) char/liberty.tcl char/settings.tcl
	tclsh char/liberty.tcl $$@ $(ALL_CELLS:%=build/char/$(1)/%.dict)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

$(VERILOG) &: build/lib/evtrak_$(VERILOG_CORNER).lib $(addprefix char/,verilog.tcl libread.tcl logic.tcl settings.tcl)
	tclsh char/verilog.tcl $< build/verilog

lib: $(LIBS) $(VERILOG)

# muxrow: netlist, place and route with the row check, then the merged GDS
$(BLOCK)/muxrow.v $(BLOCK)/cells.tcl &: block/muxrow.tcl signoff/evtrak.toml $(LEF)
	tclsh block/muxrow.tcl signoff/evtrak.toml build/lef $(BLOCK)

$(BLOCK)/muxrow.odb $(BLOCK)/muxrow.def &: block/flow.tcl block/rows.tcl $(BLOCK)/muxrow.v $(BLOCK)/cells.tcl \
		$(LEF) build/template/evt_site.lef build/lib/evtrak_typ_1p20V_25C.lib template/template.tcl
	@mkdir -p build/log
	@start=$$(date +%s); \
	openroad -no_init -exit block/flow.tcl >build/log/block_flow.log 2>&1 || { tail -30 build/log/block_flow.log; exit 1; }; \
	echo "block: muxrow placed and routed in $$(( $$(date +%s) - start )) s"
	tclsh block/rows.tcl $(BLOCK)/muxrow.def build/lef $(BLOCK)/cells.tcl | tee $(BLOCK)/rows.txt; exit $${PIPESTATUS[0]}

$(BLOCK)/muxrow.gds: block/merge.py $(BLOCK)/muxrow.def $(GDS) $(LEF)
	$(PYTHON_EXE) block/merge.py --def $(BLOCK)/muxrow.def --map $(LAYER_MAP) --top muxrow --out $@ \
		--lef $(TECH_LEF) --lef build/template/evt_site.lef $(LEF:%=--lef %) $(GDS:%=--gds %)

block: $(BLOCK)/muxrow.gds

# template deck, one run per own cell, failing on any marker
TEMPLATE_DECK := decks/template.drc decks/template.tcl template/check.tcl template/template.tcl

build/decks/template/%.txt: build/gds/%.gds $(TEMPLATE_DECK)
	@mkdir -p build/log/decks
	@log=build/log/decks/template_$*.log; \
	tclsh decks/template.tcl -gds $< -out build/decks/template >$$log 2>&1 || { cat $$log; exit 1; }; \
	echo "$*: $$(tail -1 $$log)"

# porosity deck, one run over the own library, failing on a cell below its pass mark and on
# a table that differs from the committed reports/porosity.md
POROSITY_DECK := decks/porosity.drc decks/porosity.tcl decks/deck.tcl template/check.tcl template/template.tcl
POROSITY := tclsh decks/porosity.tcl $(GDS:%=-gds %) -out build/decks/porosity

build/decks/porosity/evtrak.md: $(GDS) $(POROSITY_DECK) reports/porosity.md
	@mkdir -p build/log/decks
	@$(POROSITY) -picture build/decks/porosity/evtrak.png -check reports/porosity.md >build/log/decks/porosity.log 2>&1 || \
		{ cat build/log/decks/porosity.log; exit 1; }
	@cp build/log/decks/porosity.log $@
	@grep -E "least porous|picture" $@

# pin-access deck, OpenROAD on per-track copies of every own cell, failing on a pin with
# fewer than two tracks
PIN_ACCESS_DECK := decks/pin_access.tcl decks/pin_access_picture.rb decks/picture.rb decks/deck.tcl \
	template/check.tcl template/template.tcl

build/decks/pin_access/evtrak.txt: $(LEF) $(GDS) build/template/evt_site.lef $(PIN_ACCESS_DECK)
	@mkdir -p build/log/decks
	@tclsh decks/pin_access.tcl -lef build/template/evt_site.lef $(LEF:%=-lef %) $(GDS:%=-gds %) \
		-out build/decks/pin_access -jobs 2 -picture build/decks/pin_access/evtrak.png \
		>build/log/decks/pin_access.log 2>&1 || { cat build/log/decks/pin_access.log; exit 1; }
	@cp build/log/decks/pin_access.log $@
	@grep "pin access deck" $@

# restoration rule on every schematic and extracted netlist, and on the block flattened
# through the schematics, failing on any finding
RESTORATION_DECK := decks/restoration.lvs decks/restoration.tcl decks/deck.tcl
RESTORATION := tclsh decks/restoration.tcl $(LEF:%=-lef %)
SCHEMATICS := $(ALL_CELLS:%=cells/%.spice)

build/decks/restoration/cells.txt: $(SCHEMATICS) $(EXTRACTED) $(LEF) $(RESTORATION_DECK)
	@mkdir -p build/log/decks
	@status=0; { \
		echo "schematics:"; $(RESTORATION) $(SCHEMATICS:%=-netlist %) -out build/decks/restoration/schematic || status=1; \
		echo "extracted:"; $(RESTORATION) $(EXTRACTED:%=-netlist %) -out build/decks/restoration/extracted || status=1; \
	} >build/log/decks/restoration.log 2>&1; \
	if [ $$status -ne 0 ]; then cat build/log/decks/restoration.log; exit 1; fi
	@cp build/log/decks/restoration.log $@
	@grep "restoration rule" $@

build/decks/restoration/block.txt: $(BLOCK)/muxrow.v $(SCHEMATICS) $(LEF) $(RESTORATION_DECK)
	@mkdir -p build/log/decks
	@$(RESTORATION) $(SCHEMATICS:%=-netlist %) -block $(BLOCK)/muxrow.v -out build/decks/restoration/block \
		>build/log/decks/restoration_block.log 2>&1 || { cat build/log/decks/restoration_block.log; exit 1; }
	@cp build/log/decks/restoration_block.log $@
	@grep "restoration rule" $@

# abutment deck on every ordered pair of the row cells in every flip, side by side and
# across both rails, with the kit's DRC deck and the junction rules; fails on any marker
ABUTMENT_DECK := decks/abutment.tcl decks/abutment/build.py decks/abutment/attribute.py \
	decks/abutment/junctions.drc decks/deck.tcl template/check.tcl template/template.tcl

build/decks/abutment/evtrak.txt: $(GDS) $(ABUTMENT_DECK)
	@mkdir -p build/log/decks
	@tclsh decks/abutment.tcl $(GDS:%=-gds %) -cells "$(ALL_CELLS)" -tap evt_tap -out build/decks/abutment -jobs 2 \
		>build/log/decks/abutment.log 2>&1 || { cat build/log/decks/abutment.log; exit 1; }
	@cp build/log/decks/abutment.log $@
	@cat $@

decks: $(ALL_CELLS:%=build/decks/template/%.txt) build/decks/porosity/evtrak.md build/decks/pin_access/evtrak.txt \
	build/decks/restoration/cells.txt build/decks/restoration/block.txt build/decks/abutment/evtrak.txt

# the porosity table of the own library, committed as reports/porosity.md
porosity-report: $(GDS)
	$(POROSITY) -report reports/porosity.md

# the decks on the kit's library, with its own template description
KIT_JOBS ?= 6
kit-report:
	tclsh decks/kit_report.tcl -out reports/kit_library.md -jobs $(KIT_JOBS)

# own cells against their nearest kit cells, outside make all
COMPARE_CORNERS := typ_1p20V_25C slow_1p08V_m40C
KIT_CELLS := sg13g2_mux2_1 sg13g2_ebufn_2
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

build/extracted/sg13g2_%.spice:
	@mkdir -p build/log
	signoff extract signoff/evtrak.toml sg13g2_$* >build/log/extract_sg13g2_$*.log 2>&1 || { cat build/log/extract_sg13g2_$*.log; exit 1; }

define kit_rules
build/compare/screen/$(1).dict: build/extracted/$(1).spice $$(CHAR) $$(CORNER_FILES)
	@mkdir -p build/log/char
	tclsh char/char.tcl $(1) screen -netlist $$< -out $$@ -run build/compare/screen/$(1) \
		>build/log/char/$(1)_screen.log 2>&1 || { tail -20 build/log/char/$(1)_screen.log; exit 1; }

build/compare/%/$(1).dict: build/extracted/$(1).spice build/compare/screen/$(1).dict $$(CHAR) $$(CORNER_FILES)
	@mkdir -p build/log/char
	tclsh char/char.tcl $(1) $$* -netlist $$< -lef $$(KIT_LEF) -screen build/compare/screen/$(1).dict \
		-out $$@ -run build/compare/$$*/$(1) \
		>build/log/char/$(1)_$$*.log 2>&1 || { tail -20 build/log/char/$(1)_$$*.log; exit 1; }
endef
$(foreach cell,$(KIT_CELLS),$(eval $(call kit_rules,$(cell))))

build/compare/%/selectors.txt: build/compare/%/sg13g2_mux2_1.dict build/char/%/evt_tgsel_1.dict \
		build/char/%/evt_nsel_1.dict char/compare.tcl
	@set -e; for cell in evt_tgsel_1 evt_nsel_1; do \
		tclsh char/compare.tcl build/char/$*/$$cell.dict A0 Y $< A0 X 2 3; echo; \
	done >$@; \
	tclsh char/compare.tcl build/char/$*/evt_nsel_1.dict A0 Y build/char/$*/evt_tgsel_1.dict A0 Y 2 3 >>$@
	cat $@

build/compare/%/ebufn.txt: build/compare/%/sg13g2_ebufn_2.dict build/char/%/evt_ebufn_1.dict char/compare.tcl
	tclsh char/compare.tcl build/char/$*/evt_ebufn_1.dict A Z $< A Z 2 3 >$@
	cat $@

compare: $(COMPARE_CORNERS:%=build/compare/%/selectors.txt) $(COMPARE_CORNERS:%=build/compare/%/ebufn.txt)
.SECONDARY: $(foreach corner,screen $(COMPARE_CORNERS),$(KIT_CELLS:%=build/compare/$(corner)/%.dict)) \
	$(ALL_CELLS:%=build/char/screen/%.dict)

# copy the rebuilt abstracts over the committed ones
views: all
	cp $(LEF) lef/
	cp build/template/evt_site.lef template/evt_site.lef
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/evtrak.toml
	signoff run signoff/stress.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# own tests, the decks, the kit runs that take seconds, then both sign-off configurations whole,
# then the open items, whatever failed before
check: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory decks || status=1; \
	tclsh decks/kit_report.tcl -check reports/kit_library.md || status=1; \
	signoff run signoff/evtrak.toml || status=1; \
	signoff run signoff/stress.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
