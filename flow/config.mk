# Baciq sequencer (rtl/baciq_seq.sv) through the kit's stock OpenROAD-flow-scripts on IHP SG13G2.
# Run by flow/run_flow.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow finish).
BACIQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BACIQ_ROOT := $(patsubst %/,%,$(dir $(BACIQ_FLOW)))
BACIQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = baciq_seq
export DESIGN_NICKNAME = baciq_seq
export PLATFORM = ihp-sg13g2

# SystemVerilog through read_slang, built into the flow's yosys.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BACIQ_ROOT)/rtl/baciq_seq.sv
export SDC_FILE = $(BACIQ_FLOW)/baciq_seq.sdc

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired (the stock flow repairs
# one corner otherwise); synthesis maps to the kit's typical Liberty. All three from $PDK_ROOT: the platform's own
# copies are an older revision (0.1.3 against the kit's 0.1.4, other cell footprints).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BACIQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(BACIQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(BACIQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold repaired to 0.2 ns beyond zero, so that the routed parasitics cannot take the self-loops of SEL and EXC
# under zero.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.0

# 15 cells (about 310 um2). The platform's grid needs a core wider than about 54 um for its TopMetal2 straps
# (docs/notes/flow-pdn-width.md): a 70 um core, mostly empty, inside the platform's ring (17.5 um margin).
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5

# The kit's Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a 30% layer adjustment (see each file).
export MAKE_TRACKS = $(BACIQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BACIQ_FLOW)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router; each corner's worst slack and paths after the final report.
export OR_SEED = 1
export POST_FINAL_REPORT_TCL = $(BACIQ_FLOW)/report_corners.tcl
