PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl sim-typ testmode test pytest logic-tb layout extract model clean

all: tables rtl

tables:
	$(PYTHON) -m wursa.tables --out build/tables

# LOGIC
build/rtl/dwa_cosim: tb/dwa_cosim.sv rtl/dwa.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/dwa_tb: tb/dwa_tb.sv rtl/dwa.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl: build/rtl/dwa_cosim build/rtl/dwa_tb

logic-tb: build/rtl/dwa_tb
	vvp -n $< | tee build/rtl/dwa_tb.log
	@grep -q '^failures = 0$$' build/rtl/dwa_tb.log

benches/testmode_ramp.inc: benches/make_testmode_ramp.py
	$(PYTHON) $<

# SIMULATION
sim-typ: rtl
	$(SIGNOFF) sim signoff/wursa.toml modulator --corner tt > build/sim-typ.log 2>&1 || true
	@cat build/sim-typ.log
	@grep -q 'dc_mean=' build/sim-typ.log || { echo "the modulator run printed no dc_mean" >&2; exit 1; }
	@grep -o 'dc_mean=[-+0-9.e]*' build/sim-typ.log | sed 's/dc_mean=/mean output code at +0.3 V, 1.2 V, 27 C: /'

testmode: rtl benches/testmode_ramp.inc
	$(SIGNOFF) sim signoff/wursa.toml testmode --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: all benches/testmode_ramp.inc pytest logic-tb
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# LAYOUT
LAYOUT_PYTHON ?= $(PYTHON)

CORE_SPICE ?= circuits/core.spice
CORE_CELLS := $(CORE_SPICE) circuits/boost.spice

# Both are drawn afresh on every call, because CORE_SPICE may name another netlist.
layout:
	@mkdir -p build/layout
	cat $(CORE_CELLS) | awk '/^[^*]/ && /(bottom-plate|wire) estimate/ {next} {print}' > build/layout/core_lvs.spice
	$(LAYOUT_PYTHON) layout/core.py build/layout/core.gds $(CORE_CELLS)

extract: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(LAYOUT_PYTHON) layout/cap_check.py build/extracted/core.spice

model:
	@echo "the model is not built yet (signoff/pending: model)"; exit 1

clean:
	rm -rf build
