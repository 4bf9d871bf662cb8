# lna_seq on sky130hd, run by scripts/flow.tcl

LNA_SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LNA_SEQ_ROOT := $(abspath $(LNA_SEQ_FLOW)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lna_seq
export DESIGN_NICKNAME = lna_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LNA_SEQ_ROOT)/rtl/lna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LNA_SEQ_FLOW)/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs
export LNA_SEQ_SDC = $(SDC_FILE)

# slow and fast corners bracket VDDD 1.71 to 1.89 V and -40 to 85 C
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: a 60 um core holds two met4 straps and leaves room for the pins
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.45

# timing repair after the tree, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LNA_SEQ_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# tie cells keep a site free on each side
export PRE_DETAIL_PLACE_TCL            = $(LNA_SEQ_FLOW)/padding.tcl
export PRE_CTS_TCL                     = $(LNA_SEQ_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LNA_SEQ_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(LNA_SEQ_FLOW)/padding.tcl
