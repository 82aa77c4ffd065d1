SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt

.PHONY: all cosim test unit sim master-curve clean

all: cosim

cosim: build/cosim/tsense_ctrl.vvp

build/cosim/tsense_ctrl.vvp: rtl/tsense_ctrl.sv benches/tsense_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

unit:
	python3 -m unittest discover -s tests

test: all unit
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim: all
	signoff sim signoff/guardtherm.toml $(BENCH) --corner $(CORNER)

# the fit needs only the 1.8 v points, so it goes on after the bench fails elsewhere and fails itself on
# any missing or stopped 1.8 v point
master-curve:
	rm -rf build/master_curve
	signoff sim signoff/guardtherm.toml trim --corner tt --samples 0 --out build/master_curve \
		|| echo "master-curve: signoff sim reported a failure at tt, see above; fitting the 1.8 V points"
	python3 -m model.fit_master_curve build/master_curve/spec/trim/tt/sweep.csv model/master_curve.py

clean:
	rm -rf build
