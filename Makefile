SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt

.PHONY: all cosim test sim clean

all: cosim

cosim: build/cosim/tsense_ctrl.vvp

build/cosim/tsense_ctrl.vvp: rtl/tsense_ctrl.sv benches/tsense_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: all
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim: all
	signoff sim signoff/guardtherm.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
