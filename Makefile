# Baciq build. `make` builds the netlists and the sequencer's cell netlist; `make test` runs the tests and signoff.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LEAVES := baciq_ota1 baciq_ota2 baciq_cmp baciq_tg baciq_bias baciq_clkgen baciq_trim
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists test clean
all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; exit 1; }

clean:
	rm -rf build
