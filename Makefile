SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/cosim/latchtree_cosim.vvp
RTL := rtl/latchtree_cal.sv rtl/latchtree_logic.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all build netlists lint sim unit test signoff clean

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

clean:
	rm -rf $(BUILD)
