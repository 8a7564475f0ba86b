# ORFS configuration of tobline_seq (sky130hd), run by tools/seq_flow.py; output under
# build/seq_flow/. Paths count from this folder.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = tobline_seq
export DESIGN_NICKNAME = tobline_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tobline_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Yosys's built-in slang front end; the define selects the kit's delay and strobe cells.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D TOBLINE_SEQ_CELLS

# The kit's lowest-voltage Liberty (the macro runs at 1.14 to 1.32 V; below 1.28 V the
# transistor benches on the kit's cell SPICE stand in, design review R3). Both corners are
# timed and repaired.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Some 95 cells: a small core, loosely placed.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# Delay chain, CLE and strobe flops, and the strobe pins' nets are dont_touch (resizer, port
# buffers): the strobes leave straight from their flops' Q (design review P7).
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/cts_pre.tcl
# No port buffers: the pins face the macro's pins a few microns away, and the strobes must
# leave straight from their flops.
export DONT_BUFFER_PORTS = 1
# The tree without non-default rules: repair_timing after it stops on ODB-0445 otherwise.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
# No cells with long channels (0.18 to 0.5 um) for the flow's own buffers: the kit's ss model
# of their hvt pMOS misbehaves in ngspice, and the transistor benches simulate this netlist.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4
