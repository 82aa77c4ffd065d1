SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim gates layout layout-png test unit sim master-curve clean crossings startup-mismatch ramp flow plots \
	attribution logic-window

all: cosim gates layout

cosim: build/cosim/tsense_ctrl.vvp

build/cosim/tsense_ctrl.vvp: rtl/tsense_ctrl.sv benches/tsense_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# the post scripts of the chain and idle benches simulate this netlist on the kit's cell subcircuits
gates: build/logic/tsense_ctrl_gates.spice

build/logic/tsense_ctrl.json: rtl/tsense_ctrl.sv logic/synth.tcl $(LIBERTY)
	mkdir -p $(@D)
	yosys -q -l build/logic/yosys.log -c logic/synth.tcl

build/logic/tsense_ctrl_gates.spice: build/logic/tsense_ctrl.json logic/netlist.py $(CELL_SPICE)
	python3 logic/netlist.py $< $(CELL_SPICE) tsense_ctrl_gates $@

# the chain post's short logic window against the whole window from pd release to done, both on the
# waveforms that one chain run saved; decks and logs in build/logic_window
CHAIN_OUT ?= build/chain_tt
CHAIN_RUN := $(CHAIN_OUT)/spec/chain/tt

logic-window: gates
	test -s $(CHAIN_RUN)/logic_waves.txt || { echo "logic-window: no saved waveforms; run signoff sim signoff/guardtherm.toml chain --corner tt --out $(CHAIN_OUT)"; exit 1; }
	test -f $(CHAIN_OUT)/spice/.spiceinit || { echo "logic-window: no start-up file in $(CHAIN_OUT)/spice"; exit 1; }
	rm -rf build/logic_window
	mkdir -p build/logic_window
	set -o pipefail; SPICE_USERINIT_DIR=$(abspath $(CHAIN_OUT)/spice) python3 -m logic.power window $(CHAIN_RUN) \
		build/logic_window 2>&1 | tee build/logic_window/summary.txt

DRAWN := fe_pair fe_core fe_amp sampler int_ota

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell)_merged.spice)

# magic carries on after a script error, so the target is checked afterwards
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	test -s $@ || (cat build/layout/$*.log; exit 1)

# magic's netlist holds every finger and dummy, which more than doubled the channel's devices
build/layout/%_merged.spice: build/layout/%.gds ip/%.sp layout/merge_fingers.py
	signoff extract -D merged= signoff/guardtherm_adc.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

layout-png: $(foreach cell,$(DRAWN),doc/$(cell).png)

# the datasheet's error and bit-density curves from the trim bench at tt, ss and ff with its 100 samples
plots: all
	rm -rf build/plots
	signoff sim signoff/guardtherm.toml trim -j 4 --out build/plots
	python3 doc/plots.py build/plots doc

# the untrimmed spread split into pair, mirrors, op amp and replica, from the trim samples of the last make test
attribution:
	python3 -m model.attribution build/signoff/guardtherm/spec/trim

doc/%.png: build/layout/%.gds layout/%.tcl layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ layout/$*.tcl

unit:
	python3 -m unittest discover -s tests

test: all unit
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim: all
	signoff sim signoff/guardtherm.toml $(BENCH) --corner $(CORNER)

# the fit needs only the 1.8 v points, so it goes on after the bench fails elsewhere and fails itself on
# any missing or stopped 1.8 v point
master-curve: all
	rm -rf build/master_curve
	signoff sim signoff/guardtherm.toml trim --corner tt --samples 0 --out build/master_curve \
		|| echo "master-curve: signoff sim reported a failure at tt, see above; fitting the 1.8 V points"
	python3 -m model.fit_master_curve build/master_curve/spec/trim/tt/sweep.csv model/master_curve.py

clean:
	rm -rf build

# the logic through the stock OpenROAD flow and OpenSTA at the slow and fast corners, in build/flow
flow:
	flow/run.sh

CROSSING_CORNERS := ss_cold_high ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES ?= supply loop frontend ota comparator clocks switches

# each block's shortest bench at the crossings of the ranges; logs in build/crossings
crossings: all
	mkdir -p build/crossings
	failed=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 || { echo "$$bench at $$corner failed"; failed=1; }; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.$$corner.log; \
	done; done; exit $$failed

# start-up under mismatch, 100 samples at ss, -20 C, 1.62 and 1.98 V; logs in build/startup_mismatch
startup-mismatch: all
	mkdir -p build/startup_mismatch
	set -o pipefail; for supply in 1.62 1.98; do \
	  signoff sim crossings/startup_mismatch.toml startup --corner ss --at vdd=$$supply -j 5 \
	    --out build/startup_mismatch/$$supply 2>&1 | tee build/startup_mismatch/$$supply.log || exit 1; done

# power-on with pd high, and with pd low followed by a pd pulse; logs in build/ramp
ramp: all
	mkdir -p build/ramp
	set -o pipefail; for bench in ramp_high ramp_low; do \
	  signoff sim signoff/guardtherm.toml $$bench --corner $(CORNER) -j 1 --out build/ramp/$$bench \
	    2>&1 | tee build/ramp/$$bench.log || exit 1; done
