SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/cosim/latchtree_cosim.vvp
RTL := rtl/latchtree_cal.sv rtl/latchtree_logic.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all build netlists lint sim unit test signoff crossings clean

all: build

build: netlists $(VVP) lint

# Generated netlists must match their generator
netlists:
	$(PYTHON) scripts/gen_netlists.py --check

$(VVP): $(RTL) benches/cosim/latchtree_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ benches/cosim/latchtree_cosim.sv $(RTL)

lint:
	verilator --lint-only -Wall --top-module latchtree_logic $(RTL)
	yosys -q -p 'read_slang $(RTL); synth -top latchtree_logic; check -assert'

sim: build
	signoff sim signoff/latchtree.toml adc --corner tt
	$(PYTHON) scripts/plot_transfer.py $(BUILD)/signoff/latchtree.sim.adc/spec/adc/tt $(BUILD)/transfer_tt.png

unit:
	$(PYTHON) -m pytest -q tests

test: build unit signoff

signoff:
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; \
	times > $(BUILD)/times.txt; \
	echo "== CPU time of the runs $$(tail -n 1 $(BUILD)/times.txt) (user, system)"; \
	exit $$status

# Each block's shortest bench at the crossed corners, outside CI; doc/crossings.rst records them
CROSSED_CORNERS := ss ff_low_hot ss_rc_low ff_rc_high
CROSSED_BENCHES := ladder clkbuf encoder slice

crossings: build
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	@# one bench's corners run in turn, because two runs of one bench share an out folder
	@for bench in $(CROSSED_BENCHES); do \
	  ( for corner in $(CROSSED_CORNERS); do \
	      signoff sim crossings/latchtree_crossings.toml $$bench --corner $$corner --samples 0 \
	        > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || touch $(BUILD)/crossings/$$bench.$$corner.failed; \
	    done ) & \
	done; wait
	@grep -h "^row \|^[a-z]* [a-z_]*: " $(BUILD)/crossings/*.log || true
	@if ls $(BUILD)/crossings/*.failed > /dev/null 2>&1; then echo "runs that failed:"; ls $(BUILD)/crossings/*.failed; exit 1; fi

clean:
	rm -rf $(BUILD)
