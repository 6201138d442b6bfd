# Logic benches on Icarus: the reset test, then the cocotb bench around the stand-in front end.

ROOT := $(abspath ../..)
OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,$(ROOT)/build/logic)
RTL := $(wildcard $(ROOT)/rtl/*.sv)
PYTHON ?= python3

.PHONY: all reset bench lint synth

all: reset bench

reset:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/reset_tb.vvp -s reset_tb $(RTL) reset_tb.sv
	vvp -n $(OUT)/reset_tb.vvp > $(OUT)/reset.log
	grep '^unknown_outputs = ' $(OUT)/reset.log

bench:
	PYTHONPATH=$(ROOT)/model:$(CURDIR) $(PYTHON) run_bench.py $(OUT) $(CASES)

# not part of the bench: lint and a generic synthesis that must leave no latch
lint:
	for top in $(basename $(notdir $(RTL))); do verilator --lint-only -Wall $(RTL) --top-module $$top || exit 1; done

synth:
	mkdir -p $(OUT)
	yosys -q -l $(OUT)/synth.log -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	grep -E '^ +[0-9]+ cells' $(OUT)/synth.log | tail -1
