# Baciq build. `make` builds the netlists and the sequencer's cell netlist; `make test` runs the tests and signoff.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LEAVES := baciq_ota1 baciq_ota2 baciq_cmp baciq_tg baciq_bias baciq_clkgen baciq_trim
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists seq test pytest signoff modulator cubic clean
all: netlists seq

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The sequencer: Yosys synthesis to the kit's cells, and the cell netlist as SPICE for the modulator deck.
SG13G2_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
seq: build/seq/baciq_seq.spice

build/seq/baciq_seq.spice: rtl/baciq_seq.sv flow/synth.tcl flow/netlist_spice.py
	@mkdir -p build/seq
	SG13G2_LIB=$(SG13G2_LIB) TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c flow/synth.tcl
	python3 flow/netlist_spice.py build/seq/baciq_seq.json $(KIT_CELLS) $@

# The README's test command: the Python tests, then the whole sign-off (its last line is the verdict).
test: all pytest signoff

pytest:
	python3 -m pytest tests -q

signoff: all
	signoff run signoff/baciq.toml

# The transistor modulator at the typical corner, alone: its figures, then its spectrum (PNG and text beside it).
modulator: all
	signoff sim signoff/baciq.toml modulator --corner tt --out build/modulator_tt
	@ls build/modulator_tt/spec/modulator/tt/spectrum.* 2>/dev/null || true

# The first stage's cubic error at the four corners (benches/cubic.sp, post-processed by python3 -m baciq.post_cubic;
# it prints gain_a1 and cubic_dbc for the model). No row reads it, and CI runs every configuration in signoff/ whole,
# so it stands in none of them: this target writes a small one under build/cubic (the locked limits, the [library]
# and [spice] tables of signoff/baciq.toml, the cubic bench alone) and runs `signoff sim` on it.
CUBIC_CORNERS := tt,ss_cold,ss_hot,ff_hot
CUBIC_JOBS ?= 4
cubic: netlists
	@mkdir -p build/cubic
	@{ echo '# Written by make cubic from signoff/baciq.toml: its [library] and [spice], and the cubic bench.'; \
	  echo 'include = "signoff/baciq.limits.toml"'; echo; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]") } keep' signoff/baciq.toml; \
	  printf '[[bench]]\nname = "cubic"\ndeck = "benches/cubic.sp"\npost = "python3 -m baciq.post_cubic"\n'; \
	} > build/cubic/cubic.toml
	signoff sim build/cubic/cubic.toml cubic --corner $(CUBIC_CORNERS) -j $(CUBIC_JOBS) --out build/cubic/run

clean:
	rm -rf build
