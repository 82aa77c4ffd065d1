SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout layout-png test sim clean

all: cosim

cosim: build/cosim/tsense_ctrl.vvp

build/cosim/tsense_ctrl.vvp: rtl/tsense_ctrl.sv benches/tsense_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

layout: build/layout/fe_pair.gds

# magic carries on after a script error, so the target is checked afterwards
build/layout/fe_pair.gds: layout/fe_pair.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	test -s $@ || (cat build/layout.log; exit 1)

layout-png: doc/fe_pair.png

doc/fe_pair.png: build/layout/fe_pair.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

test: all layout
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim: all
	signoff sim signoff/guardtherm.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
