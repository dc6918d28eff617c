# Baciq build. `make` builds the netlists, the sequencer's cell netlist and the drawn first stage; `make test` runs the tests and signoff.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LEAVES := baciq_ota1 baciq_ota2 baciq_cmp baciq_tg baciq_bias baciq_clkgen baciq_trim
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists seq test pytest signoff modulator modulator-reltol cubic crossed ota-crossings clean flow logic
all: netlists seq layout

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

# The sequencer through the kit's stock OpenROAD flow into build/flow (flow/run_flow.sh), and its figures; the
# sequencer's reset test and logic bench around the model, RTL and cell netlist (benches/logic/). signoff's flow
# and logic benches run the same commands.
flow:
	python3 -m baciq.flow_report --run build/flow

logic: seq
	python3 -m baciq.logic_bench --work build/logic

# The README's test command: the Python tests, then the whole sign-off (its last line is the verdict).
test: all pytest signoff

pytest:
	python3 -m pytest tests -q

# Each configuration in signoff/ is run whole, side by side: the drawn first stage's (drc, lvs, pex and its one row)
# and the models configuration (every row of the specification). Either failing fails; the drawn stage's report
# is printed first, so the last line is the verdict of signoff/baciq.toml.
signoff: all
	@mkdir -p build
	rc=0; signoff run signoff/baciq_fe.toml >build/signoff_fe.log 2>&1 & fe=$$!; \
	signoff run signoff/baciq.toml >build/signoff_baciq.log 2>&1 || rc=1; wait $$fe || rc=1; \
	cat build/signoff_fe.log build/signoff_baciq.log; exit $$rc

# The transistor modulator at the typical corner, alone: its figures, then its spectrum (PNG and text beside it).
modulator: all
	signoff sim signoff/baciq.toml modulator --corner tt --out build/modulator_tt
	@ls build/modulator_tt/spec/modulator/tt/spectrum.* 2>/dev/null || true

# The solver's tolerance checked (design review R5): the modulator deck at tt once more with reltol 1e-4 in place of
# its 2e-3, everything else the same; its sndr_db and tone_dbfs go beside the sign-off run's in
# docs/notes/modulator-run-time.md (within 1 dB and 0.1 dB, or the deck's tolerance changes). About three times the
# deck's CPU time. The configuration under build/modulator_reltol is written here from signoff/baciq.toml.
modulator-reltol: all
	@mkdir -p build/modulator_reltol
	@grep -q '^\.option .*reltol=2e-3' benches/modulator.sp || { echo "benches/modulator.sp has no reltol=2e-3 option line"; exit 1; }
	sed -e '/^\.option /s/reltol=2e-3/reltol=1e-4/' -e 's#\.\./spice/#../../spice/#' benches/modulator.sp \
	  > build/modulator_reltol/modulator_reltol.sp
	@{ echo '# Written by make modulator-reltol from signoff/baciq.toml: its [library] and [spice], and the deck at reltol 1e-4.'; \
	  echo 'include = "signoff/baciq.limits.toml"'; echo; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]") } keep' signoff/baciq.toml; \
	  printf '[[bench]]\nname = "modulator_reltol"\ndeck = "build/modulator_reltol/modulator_reltol.sp"\npost = "python3 -m baciq.post_modulator"\nminutes = 300\n'; \
	} > build/modulator_reltol/modulator_reltol.toml
	signoff sim build/modulator_reltol/modulator_reltol.toml modulator_reltol --corner tt --out build/modulator_reltol/run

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

# The crossed corners: the locked corners (tt, ss_cold, ss_hot, ff_hot) pair slow with low supply and fast with high;
# the specification's range (1.08 to 1.32 V, -40 to 85 C) also allows these crossings, at which each block's short
# bench runs once before the corners count as closed: slow and cold at high supply (ss_cold_hv), fast at low supply
# hot and cold (ff_hot_lv, ff_cold_lv), and passives against transistors (ss_hot_bcs, ss_cold_bcs, ff_hot_wcs).
# CI runs every configuration in signoff/ whole and this one is not there: the target writes it under build/crossed
# with its own corners and without the locked limits file (whose four corners would run too, since each row runs at
# every corner of its configuration unless --corner names others), the [library] and [spice] tables of
# signoff/baciq.toml, the five benches, and the rows that those benches feed, copied here: the specification's
# settling, ota_pm and ota_cm_pm, and the project's own select_gap, cmp_delay and trim_cover (trim_cover and
# iq_gain_error nominal only here, no mismatch samples). Not the modulator (about an hour a corner).
# The blocks' benches run first; then the netlists are built again and the clock generator and comparator benches
# run last, from the netlists of that moment: build/crossed/clocked.version records the date, the commit and the
# md5sums of build/xschem/baciq_clkgen.spice and baciq_cmp.spice that they ran. A missed row in the first step does
# not stop the second (make prints it as ignored); the results are in docs/notes/crossed-corners.md.
CROSSED_JOBS ?= 3
define CROSSED_HEAD
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog modulator whose figures are judged by the specification rows below, so no Liberty describes it"

[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_lv"
process = "ff"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

endef
define CROSSED_ROWS
[[bench]]
name = "ota_stb"
deck = "benches/ota_stb.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "iqcap"
deck = "benches/iqcap.sp"

[[bench]]
name = "clkgen"
deck = "benches/clkgen.sp"

[[bench]]
name = "cmp"
deck = "benches/cmp.sp"

[[spec]]
name = "settling"
figure = "settle.error_pct"
max = 0.1
unit = "%"
about = "First integrator error 25 ns after a full-scale step (the specification's row; schematic here)"

[[spec]]
name = "ota_pm"
figure = "ota_stb.pm_deg"
min = 55
unit = "deg"
about = "OTA differential loop phase margin, both clock phases, schematic"

[[spec]]
name = "ota_cm_pm"
figure = "ota_stb.cm_pm_deg"
min = 55
unit = "deg"
about = "OTA common-mode feedback loop phase margin, both clock phases, schematic"

[[spec]]
name = "select_gap"
figure = "clkgen.gap_ns"
min = 1
unit = "ns"
about = "Smallest gap between a retimed select's change and an edge of the phases it gates (project's own row)"

[[spec]]
name = "cmp_delay"
figure = "cmp.delay_ns"
max = 2
unit = "ns"
about = "Comparator decision time at 1 mV differential input (project's own row)"

[[spec]]
name = "trim_cover"
figure = "iqcap.trim_margin_steps"
min = 1
unit = "steps"
about = "Trim steps to spare beyond the code that best matches C_inQ to C_inI, nominal (project's own row)"

[[spec]]
name = "iq_gain_error"
figure = "iqcap.gain_err_pct"
min = -0.21
max = 0.21
unit = "%"
stretch = true
about = "Pre-trim I/Q input capacitor gain error C_inQ(code 8) / C_inI - 1, nominal (project's own row)"
endef
export CROSSED_HEAD CROSSED_ROWS
crossed: netlists
	@mkdir -p build/crossed
	@{ echo '# Written by make crossed: the crossed corners, the [library] and [spice] of signoff/baciq.toml, five benches and their rows.'; \
	  printf '%s\n' "$$CROSSED_HEAD"; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]") } keep' signoff/baciq.toml; \
	  printf '%s\n' "$$CROSSED_ROWS"; \
	} > build/crossed/crossed.toml
	signoff validate build/crossed/crossed.toml
	-signoff sim build/crossed/crossed.toml ota_stb settle iqcap -j $(CROSSED_JOBS) --out build/crossed/blocks
	$(MAKE) netlists
	@{ date -u '+%F %T UTC'; git log -1 --format=%h; md5sum build/xschem/baciq_clkgen.spice build/xschem/baciq_cmp.spice; } \
	  | tee build/crossed/clocked.version
	signoff sim build/crossed/crossed.toml clkgen cmp -j $(CROSSED_JOBS) --out build/crossed/clocked

# The OTAs' loops at every crossing of the specification's supply (1.08, 1.32 V) and temperature (-40, 85 C) with
# typical, slow and fast transistors, each with the passives of its locked corner (tt typical, ss_hot wcs, ff_hot bcs):
# ota_stb through --at on signoff/baciq.toml, twelve runs, of which ss_hot at 1.08 V, 85 C and -40 C and ff_hot at
# 1.32 V, 85 C repeat the locked ss_hot, ss_cold and ff_hot. CI runs only the crossing ff, 1.32 V, -40 C (row
# ota_pm_ff_cold_hv); the figures of this target are in docs/notes/crossed-corners.md. About 5 CPU-minutes.
OTA_CROSS_JOBS ?= 4
ota-crossings: netlists
	signoff sim signoff/baciq.toml ota_stb --corner tt,ss_hot,ff_hot --at vdd=1.08,1.32 --at temp=-40,85 \
	  -j $(OTA_CROSS_JOBS) --out build/ota_crossings

clean:
	rm -rf build

# The drawn first stage (architecture section 7): the layout from layout/baciq_fe.py (the kit's PCells, KLayout's
# Python in $PYTHON_EXE), its LVS schematic from the existing sources without the estimated wire loads, and the
# crossing check (no I input shape over a Q input shape). Judged by `signoff run signoff/baciq_fe.toml`.
.PHONY: layout
layout: netlists
	@test -x "$(PYTHON_EXE)" || { echo "PYTHON_EXE (python with the klayout module) is not set"; exit 1; }
	@mkdir -p build/gds build/fe
	$(PYTHON_EXE) layout/baciq_fe.py build/gds/baciq_fe.gds
	python3 layout/fe_netlist.py build/fe/baciq_fe.spice
	$(PYTHON_EXE) layout/crossing_check.py build/gds/baciq_fe.gds

# The test modes in transistors (architecture section 1; design review DR4): the modulator deck at the typical
# corner in TEST 11 (idle channel: both input pairs sample VCMI, the tone source at 0) and in TEST 01 and 10 (roles
# frozen, each half the low-pass prototype of the loop) with DC inputs of 0.1 V differential (0.25 full scale) on
# I and on Q. Three whole runs of the modulator (about 100 CPU-minutes each, side by side): longer than CI's budget
# allows, so a make target whose results are recorded in docs/notes/test-modes.md. The configuration under
# build/testmodes is written here: three corners of the typical process that differ only in the deck's parameters,
# the [library] and [spice] tables of signoff/baciq.toml, the modulator deck with python3 -m baciq.post_modes, and
# the project's idle-channel row (the largest in-band tone at most -60 dBFS: 54 dB under the -6 dBFS tone, about
# the whole in-band error of the normal run at tt; the model's idle channel, ideal or with the comparator offsets
# that the mismatch runs allow, has no in-band tone at all). python3 -m baciq.frozen_dc then reads each half's gain
# and offset from the two frozen runs (ideal gain a1/b1 = 0.775, offset 0). The idle corner runs in a signoff sim
# of its own, since --corner holds every row to every corner it names; the frozen pair in another, beside it.
define TESTMODES_HEAD
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog modulator whose figures are judged by the specification rows below, so no Liberty describes it"

[[corner]]
name = "tt_idle"
process = "tt"
vdd = 1.2
temp = 27
params = {test1v = 1.2, test0v = 1.2, acm = 0}

[[corner]]
name = "tt_frozen01"
process = "tt"
vdd = 1.2
temp = 27
params = {test1v = 0, test0v = 1.2, acm = 0, dci = 0.1, dcq = 0.1}

[[corner]]
name = "tt_frozen10"
process = "tt"
vdd = 1.2
temp = 27
params = {test1v = 1.2, test0v = 0, acm = 0, dci = 0.1, dcq = 0.1}

endef
define TESTMODES_ROWS
[[bench]]
name = "modes"
deck = "benches/modulator.sp"
post = "python3 -m baciq.post_modes"
minutes = 200

[[spec]]
name = "idle_tone"
figure = "modes.idle_dbfs"
max = -60
unit = "dBFS"
corners = ["tt_idle"]
reason = "the idle channel is TEST 11 alone"
about = "Largest in-band tone, idle channel (TEST 11), transistor modulator, schematic (project's own row)"
endef
export TESTMODES_HEAD TESTMODES_ROWS
.PHONY: testmodes
testmodes: all
	@mkdir -p build/testmodes
	@{ echo '# Written by make testmodes: three test-mode corners, the [library] and [spice] of signoff/baciq.toml, the modulator deck.'; \
	  printf '%s\n' "$$TESTMODES_HEAD"; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]") } keep' signoff/baciq.toml; \
	  printf '%s\n' "$$TESTMODES_ROWS"; \
	} > build/testmodes/testmodes.toml
	signoff validate build/testmodes/testmodes.toml
	signoff sim build/testmodes/testmodes.toml modes --corner tt_idle --out build/testmodes/idle & idle=$$!; \
	signoff sim build/testmodes/testmodes.toml modes --corner tt_frozen01,tt_frozen10 -j 2 --out build/testmodes/frozen; \
	rc=$$?; wait $$idle || rc=1; exit $$rc
	python3 -m baciq.frozen_dc build/testmodes/frozen/spec/modes/tt_frozen01/post.log build/testmodes/frozen/spec/modes/tt_frozen10/post.log 0.25

# The datasheet's model curves (python3 -m baciq.model_curves): the model bench at the typical corner, nominal and
# two mismatch samples, then, with the block-run parameters of sample 1, SNDR against input amplitude and image
# rejection against the trim code; the PNGs are copied to docs/ (generated here, committed with this generator).
# signoff sim exits non-zero when a row is missed (model_sndr is, at every corner), so its verdict is not this target's:
# the next step fails on its own where the run left no parameters.
.PHONY: model-curves
model-curves: all
	-signoff sim signoff/baciq.toml model --corner tt --samples 2 --out build/model_curves/run
	python3 -m baciq.model_curves build/model_curves/run/spec/model/tt_sample_1/model_params.txt build/model_curves
	cp build/model_curves/model_sndr_amplitude.png build/model_curves/model_image_code.png docs/

# The datasheet's settling curve: benches/settle.sp at tt (schematic) with one line added that writes the stage-1
# output (wrdata settle_step.txt xd), run by signoff sim on a configuration written here (the [library] and [spice]
# of signoff/baciq.toml and that deck), then drawn by python3 -m baciq.settle_curve into docs/settle_step.png.
.PHONY: settle-curve
settle-curve: netlists
	@mkdir -p build/settle_curve
	@grep -q '^let xd = v(op) - v(on)$$' benches/settle.sp || { echo "benches/settle.sp has no 'let xd' line"; exit 1; }
	sed -e 's#^\.include stage1\.inc#.include ../../benches/stage1.inc#' \
	    -e 's#^let xd = v(op) - v(on)$$#&\nwrdata settle_step.txt xd#' benches/settle.sp > build/settle_curve/settle_curve.sp
	@{ echo '# Written by make settle-curve from signoff/baciq.toml: its [library] and [spice], and the settle deck with a wrdata line.'; \
	  echo 'include = "signoff/baciq.limits.toml"'; echo; \
	  awk '/^\[/ { keep = ($$0 == "[library]" || $$0 == "[spice]") } keep' signoff/baciq.toml; \
	  printf '[[bench]]\nname = "settle_curve"\ndeck = "build/settle_curve/settle_curve.sp"\n'; \
	} > build/settle_curve/settle_curve.toml
	signoff sim build/settle_curve/settle_curve.toml settle_curve --corner tt --out build/settle_curve/run
	python3 -m baciq.settle_curve build/settle_curve/run/spec/settle_curve/tt/settle_step.txt docs/settle_step.png
