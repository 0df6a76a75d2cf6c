# tine_osc

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := osc idd duty push
BLOCK_BENCHES := agc bias clksq clkref dettrip detrestore detloop regstart
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: test pytest signoff osc blocks start-law crossings trim-step layout plots rneg-cp model-params model-record logic flow

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests flow

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Whole macro at tt: every figure beside its limit, met or missed. Exits non-zero only when a
# simulation gave no figure.
osc: layout
	-signoff sim signoff/tine.toml $(MAIN_BENCHES) --corner tt --samples 0 --out build/osc
	@cat build/osc/spec/table.md
	@! grep -q "not measured" build/osc/spec/table.md

# Balance starts at every corner and Cp, and at the end codes at tt, fitted into bench/start.spice
START_RUNS := build/start-law
JOBS ?=
start-law: layout
	-signoff sim signoff/tine.toml settle --corner tt,ss_cold,ff_hot --at cp=1e-12,2e-12,3e-12 $(JOBS) \
	    --at code=16 --samples 0 --out $(START_RUNS)/corners
	-signoff sim signoff/tine.toml settle --corner tt --at cp=1e-12,2e-12,3e-12 --at code=0,31 $(JOBS) \
	    --at temp=27 --samples 0 --out $(START_RUNS)/codes
	$(PYTHON) tools/fit_start.py $(START_RUNS)

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := rneg agc regstart clksq clkref dettrip detrestore detloop push
crossings: layout
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# Amplitude step between two neighbouring codes near 80 mV at tt and Cp 2 pF
STEP_CODES ?= 12,13
trim-step: layout
	@mkdir -p build
	-signoff sim signoff/tine.toml settle --corner tt --at cp=2e-12 --at code=$(STEP_CODES) --at temp=27 \
	    --samples 0 $(JOBS) --out build/trim-step | tee build/trim-step.log
	@sed -n 's/^settle tt code=\([0-9.]*\).* amp_mv=\([-0-9.e+]*\).*/\1 \2/p' build/trim-step.log | sort -n | \
	    awk '{code[NR] = $$1; amp[NR] = $$2} \
	    END {if (NR != 2) {print "trim-step: no amplitude at both codes" > "/dev/stderr"; exit 1} \
	    printf "trim-step: code %d %.2f mV, code %d %.2f mV, step %.2f mV\n", code[1], amp[1], code[2], amp[2], amp[1] - amp[2]}'

blocks: layout
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim signoff/tine.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Drawn cells: each layout/CELL.tcl writes build/gds/CELL.gds. The macro simulates the regulator
# and the DAC from build/pex/CELL.spice, their extraction with parallel devices merged.
MERGED := agc trim_dac
layout: $(CELLS:%=build/gds/%.gds) $(MERGED:%=build/pex/%.spice)

build/gds/%.gds: layout/%.tcl
	@echo "== magic $<"
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$< wrote no $@" >&2; exit 1; }

build/pex/%.spice: build/gds/%.gds netlist/%.spice tools/extract.tcl
	@echo "== extract $*"
	@rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract.tcl </dev/null
	@test -s $@ || { echo "tools/extract.tcl wrote no $@" >&2; exit 1; }

# The DAC's drawing reads its unit counts from the generator
build/gds/trim_dac.gds: tools/gen_trim_dac.py

# Plots of the drawn cells and of the datasheet. Each datasheet plot is drawn from the run
# folder that its variable names, so that the datasheet can name the run: RNEG_RUN from make
# rneg-cp, SIGNOFF_RUN from make signoff (or a CI run's build/signoff/tine), MODEL_RUN from the
# model's target.
RNEG_RUN ?= build/rneg-cp
SIGNOFF_RUN ?= build/signoff/tine
MODEL_RUN ?= build/model
SHEET_PLOTS := doc/rneg_cp.png doc/duty.png doc/amp_codes.png doc/startup.png

plots: $(CELLS:%=doc/%.png) $(SHEET_PLOTS)

doc/%.png: build/gds/%.gds tools/plot_layout.py
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)

# The model's parameter sets at every corner and Cp, for the logic testbench (tests/cases/model)
model-params: layout
	signoff sim signoff/tine.toml modelparams --corner tt,ss_cold,ff_hot --at cp=1e-12,2e-12,3e-12 \
	    --samples 0 $(JOBS) --out build/model-params
	$(PYTHON) tools/collect_params.py build/model-params tests/cases/model

# Negative resistance against Cp at every corner, about a minute of CPU. The sweep overrides the
# single Cp of rneg_code31_cp1 and rneg_code0_cp3, so those two rows read as missed here and the
# command's exit status is ignored; a point without a figure still stops the target.
RNEG_CP := 1e-12,1.5e-12,2e-12,2.5e-12,3e-12
rneg-cp: layout
	-signoff sim signoff/tine.toml rneg --corner tt,ss_cold,ff_hot --at cp=$(RNEG_CP) --samples 0 \
	    $(or $(JOBS),-j 2) --out build/rneg-cp
	@! grep -q "not measured" build/rneg-cp/spec/table.md

build/rneg-cp/spec/values.csv:
	$(MAKE) rneg-cp

build/plot-packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

SHEET_PLOT = $(PYTHON) tools/sheet_plots.py
doc/rneg_cp.png: $(RNEG_RUN)/spec/values.csv tools/sheet_plots.py | build/plot-packages.stamp
	$(SHEET_PLOT) rneg $< $@

doc/duty.png: $(SIGNOFF_RUN)/spec/values.csv tools/sheet_plots.py | build/plot-packages.stamp
	$(SHEET_PLOT) duty $< $@

doc/amp_codes.png: $(MODEL_RUN)/codes.csv tools/sheet_plots.py | build/plot-packages.stamp
	$(SHEET_PLOT) codes $< $@

doc/startup.png: $(MODEL_RUN)/startup.csv tools/sheet_plots.py | build/plot-packages.stamp
	$(SHEET_PLOT) startup $< $@

# Long records on the model from the parameter sets of make model-params: the amplitude at every
# code at Cp 1, 2 and 3 pF, and the start-up envelope at Cp 2 pF, at every corner
model-record:
	$(PYTHON) tools/model_record.py tests/cases/model $(MODEL_RUN)

$(MODEL_RUN)/codes.csv $(MODEL_RUN)/startup.csv:
	$(MAKE) model-record
# Trim engine: its testbench and reset test in Icarus, and the stock OpenROAD flow in build/flow.
# Each exits non-zero only when a bench gave no figure.
logic:
	-signoff sim signoff/tine.toml logic reset --corner tt --out build/logic-sim
	@cat build/logic-sim/spec/table.md
	@! grep -q "not measured" build/logic-sim/spec/table.md

flow:
	-signoff sim signoff/tine.toml flow --corner tt --out build/flow-sim
	@cat build/flow-sim/spec/table.md
	@! grep -q "not measured" build/flow-sim/spec/table.md
