# ondie-thermo build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ptat_bias bjt_core integrator1 integrator2 comparator switch_drivers
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=$(BUILD)/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs keep their undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf $(BUILD)
