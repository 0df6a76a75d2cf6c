# tine_osc

PYTHON ?= python3
CONFIGS := signoff/tine.toml
MAIN_BENCHES := osc idd duty push
BLOCK_BENCHES := agc bias clksq clkref dettrip detrestore detloop regstart

.PHONY: test pytest signoff osc blocks start-law

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Whole macro at tt: every figure beside its limit, met or missed. Exits non-zero only when a
# simulation gave no figure.
osc:
	-signoff sim signoff/tine.toml $(MAIN_BENCHES) --corner tt --samples 0 --out build/osc
	@cat build/osc/spec/table.md
	@! grep -q "not measured" build/osc/spec/table.md

# Balance starts at every corner and Cp, and at the end codes at tt, fitted into bench/start.spice
START_RUNS := build/start-law
start-law:
	-signoff sim signoff/tine.toml osc --corner tt,ss_cold,ff_hot --at cp=1e-12,2e-12,3e-12 \
	    --at code=16 --samples 0 --out $(START_RUNS)/corners
	-signoff sim signoff/tine.toml osc --corner tt --at cp=1e-12,2e-12,3e-12 --at code=0,31 \
	    --samples 0 --out $(START_RUNS)/codes
	$(PYTHON) tools/fit_start.py $(START_RUNS)

blocks:
	@for bench in $(BLOCK_BENCHES); do \
	    signoff sim signoff/tine.toml $$bench --corner tt --samples 0 || exit 1; \
	done
