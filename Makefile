# Evtrak library build

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := evt_inv_1 evt_tap
FILLS := evt_fill_1 evt_fill_2 evt_fill_4
ALL_CELLS := $(CELLS) $(FILLS)

GDS := $(ALL_CELLS:%=build/gds/%.gds)
LEF := $(ALL_CELLS:%=build/lef/%.lef)
DRAWING := cells/common.tcl template/template.tcl

.PHONY: all cells views check test signoff pending clean
.DELETE_ON_ERROR:

all: cells build/template/evt_site.lef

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

# copy the rebuilt abstracts over the committed ones
views: all
	cp $(LEF) lef/
	cp build/template/evt_site.lef template/evt_site.lef

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/evtrak.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# own tests, then sign-off whole, then the open items, whatever failed before
check: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/evtrak.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
