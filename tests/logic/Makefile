# Logic benches on Icarus: the reset test, then the cocotb bench around the stand-in front end.

ROOT := $(abspath ../..)
OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,$(ROOT)/build/logic)
RTL := $(wildcard $(ROOT)/rtl/*.sv)
PYTHON ?= python3

.PHONY: all reset bench

all: reset bench

reset:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/reset_tb.vvp -s reset_tb $(RTL) reset_tb.sv
	vvp -n $(OUT)/reset_tb.vvp > $(OUT)/reset.log
	grep '^unknown_outputs = ' $(OUT)/reset.log

bench:
	PYTHONPATH=$(ROOT)/model:$(CURDIR) $(PYTHON) run_bench.py $(OUT)
