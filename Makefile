# tine_osc

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := osc idd duty push
BLOCK_BENCHES := agc bias clksq clkref dettrip detrestore detloop regstart
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: test pytest signoff osc blocks layout plots

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

osc:
	@for bench in $(MAIN_BENCHES); do \
	    signoff sim signoff/tine.toml $$bench --corner tt --samples 0 || exit 1; \
	done

blocks:
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim signoff/tine.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Drawn cells: each layout/CELL.tcl writes build/gds/CELL.gds
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@echo "== magic $<"
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$< wrote no $@" >&2; exit 1; }

plots: $(CELLS:%=doc/%.png)

doc/%.png: build/gds/%.gds tools/plot_layout.py
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)
