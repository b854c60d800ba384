# The sequencer (rtl/seq.sv) through the stock OpenROAD flow on sky130hd.
# Run by scripts/seq_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>.
# Paths count from this file, so the flow can run in any folder.
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/seq.sdc
# slang reads SystemVerilog and defines SYNTHESIS, which drops the simulation-only initial block.
export SYNTH_HDL_FRONTEND = slang
# No abc: the 7-bit counter stays a plain increment on the kit's cells.
export SYNTH_ARGS         = -noabc

# About 40 cells. A fixed 60 um square keeps one met4 and one met5 strap of the stock grid
# inside the core; the core edges sit on the unithd site (0.46 x 2.72 um).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Repair both corners the sign-off timing reads, each Liberty as shipped by the kit.
# Slow: ss, -40 C, 1.60 V (the supply's low end, 1.62 V, at the cold corner).
# Fast: ff, -40 C, 1.95 V (the nearest shipped to the high end, 1.98 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired with margin, so extraction after routing cannot take the fast corner below 0.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2
