SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BLOCKS := sampler bridge_bias boost ota mdac comparator ladder bias
NETLISTS := $(BLOCKS:%=build/netlists/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all netlists convert test pytest signoff clean

all: netlists sequencer

netlists: $(NETLISTS)

# one xschem run per netlist, in its own folder, so parallel make is safe
build/netlists/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/netlists/$*.d
	$(XSCHEM) -o build/netlists/$*.d -N $*.spice $< > build/netlists/$*.d/xschem.log 2>&1
	@test -s build/netlists/$*.d/$*.spice || { cat build/netlists/$*.d/xschem.log; echo "xschem wrote no netlist for $*"; exit 1; }
	mv build/netlists/$*.d/$*.spice $@

# eight DC levels through the whole circuit at the typical corner
convert: all
	signoff sim signoff/azurite.toml dc_levels --corner tt

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: all pytest logic signoff

-include mk/*.mk

clean:
	rm -rf build spec
