PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl sim-typ testmode crossings own-checks test pytest logic-tb layout extract model clean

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
# The modulator bench runs 221 clock cycles after its supply ramp.
sim-typ: rtl
	@mkdir -p build
	@$(SIGNOFF) sim signoff/wursa.toml modulator --corner tt --out build/sim-typ > build/sim-typ.log 2>&1 & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
		sleep 30; \
		grep -ho 'cycle [0-9]*' build/sim-typ/spec/modulator/tt/run.log 2>/dev/null | tail -n 1 | sed 's/$$/ of 221/'; \
	done; wait $$run || true
	@cat build/sim-typ.log
	@grep -q 'dc_mean=' build/sim-typ.log || { echo "the modulator run printed no dc_mean" >&2; exit 1; }
	@grep -o 'dc_mean=[-+0-9.e]*' build/sim-typ.log | sed 's/dc_mean=/mean output code at +0.3 V, 1.2 V, 27 C: /'

testmode: rtl benches/testmode_ramp.inc
	$(SIGNOFF) sim signoff/wursa.toml testmode --corner tt

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, on the extracted
# core; outside CI.
CROSSING_BENCHES := boost clkgen range comparator summing stability noise sampler

crossings: rtl layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim crossings/wursa.toml $$bench --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
		grep "^$$bench " build/crossings/$$bench.log || { echo "$$bench printed no figures" >&2; exit 1; }; \
	done

# OWN CHECKS
# Each bench that ngspice stops again with one named simulator setting, at the
# corners where the signed run stopped with "timestep too small"; outside CI.
OWN_MODULATOR_CORNERS ?= ss_cold
OWN_TESTMODE_CORNERS ?=
OWN_SUMMING_CORNERS ?= ss_cold

own-checks: rtl layout benches/testmode_ramp.inc
	@mkdir -p build/own
	@runs=$$($(PYTHON) benches/make_variants.py) || exit 1; pids=""; \
	set -- $$runs; while [ $$# -gt 0 ]; do \
		config=$$1; bench=$$2; run=$$3; shift 3; \
		case $$bench in \
			modulator) corners="$(OWN_MODULATOR_CORNERS)";; \
			testmode) corners="$(OWN_TESTMODE_CORNERS)";; \
			summing) corners="$(OWN_SUMMING_CORNERS)";; \
			*) corners="";; \
		esac; [ -n "$$corners" ] || continue; \
		$(SIGNOFF) sim $$config $$run --corner $$corners \
			--out build/own/$$run > build/own/$$run.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "^modulator_\|^testmode_\|^summing_\|^row own_" build/own/*.log; exit $$status

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# Run the configurations side by side, because the modulator's corners set
# the wall time and the core's checks fit beside them; each keeps its own log.
test: all benches/testmode_ramp.inc pytest logic-tb layout
	@cat signoff/pending
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
		log=build/logs/$$(basename $$config .toml).log; \
		echo "signoff run $$config > $$log"; \
		$(SIGNOFF) run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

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
