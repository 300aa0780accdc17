# ondie-thermo build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := bias_core bias_amp bjt_core integrator1 integrator2 comparator switch_drivers power_switch
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim layout lint logic-bench logic-flow coefficients conversion crossings sweep test clean

all: netlists cosim layout


netlists: $(NETLISTS) $(BUILD)/xschem/ondie_thermo_tb.spice

# xschem needs a writable ~/.xschem, and parallel runs keep their undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# the testbench finds the project's own symbols through the library path
$(BUILD)/xschem/ondie_thermo_tb.spice: xschem/ondie_thermo_tb.sch xschem/ondie_thermo.sym xschem/thermo_controller.sym
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' -o $(abspath $(@D)) $<
	@test -s $@

# bias_core drawn by Magic from the kit's devices
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(BUILD)/layout/bias_core.gds

# Magic's GDS has no EXTBlock over rppd, which extblock.py adds
$(BUILD)/layout/%.gds: layout/%.tcl layout/extblock.py
	rm -rf $(@D)/$* && mkdir -p $(@D)/$*
	cd $(@D)/$* && LAYOUT_OUT=$(abspath $(@D))/$*.magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 || (tail -30 magic.log; false)
	@test -s $(@D)/$*.magic.gds
	$(KLAYOUT_PYTHON) layout/extblock.py $(@D)/$*.magic.gds $@

# controller for ngspice d_cosim
RTL := rtl/thermo_controller.sv
COSIM := $(BUILD)/cosim/thermo_cosim.so

cosim: $(COSIM)

$(COSIM): $(RTL) rtl/thermo_cosim.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -Wall $(abspath $^) --top-module thermo_cosim > vlnggen.log 2>&1 || (tail -30 vlnggen.log; false)
	@test -s $@

# self-checking controller testbench in Icarus; prints checks and failures
logic-bench: $(BUILD)/tb/thermo_controller_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/logic_bench.log
	@grep -q '^failures = ' $(BUILD)/tb/logic_bench.log

$(BUILD)/tb/thermo_controller_tb.vvp: tb/thermo_controller_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# controller through the stock OpenROAD flow; prints slack, violations and leakage
logic-flow:
	flow/run.sh

lint:
	verilator --lint-only -Wall $(RTL) rtl/thermo_cosim.v --top-module thermo_cosim

# T = a*mu + b from the bias and core at typical (writes thermo/coefficients.toml)
coefficients: netlists
	python3 -m thermo.fit

# one fast conversion at typical, printing the reading
conversion: netlists cosim layout
	signoff sim signoff/ondie_thermo.toml conversion --corner tt

# block benches at the process, supply and passive crossings outside the locked
# corners, two runs at a time; writes doc/crossings.md
crossings: netlists cosim layout
	signoff extract signoff/bias_core.toml
	python3 bench/crossings.py --jobs 2

# accurate mode of the model at 1 C and 0.1 V steps over 30 mismatch draws at tt,
# about 15 minutes on two cores; writes doc/sweep.md, failures included
sweep: netlists
	python3 bench/sweep.py

# pytest, then every signoff configuration; only SIGNOFF PASS is signed off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists cosim layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
