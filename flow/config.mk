# FLOW_ROOT (the project's root) and WORK_HOME come from flow/run.sh
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/sar_ctrl.sdc

# timing corners: the kit's hd views nearest outside 1.71-1.89 V and -40 to 125 C on the slow
# side (1.60 V, -40 C) and on the fast side (1.95 V, -40 C)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 130 cells in a small square core
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# one buf_2 at every port: DEC then sees less than the buf_1 that the decide bench gives
# pd_latch, and smp (a wire from clk in the RTL) gets a driver of its own
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# a tree for valid only, clk's register load being three flops, so that smp follows clk closely;
# a small root keeps VALID's load near the decide bench's clkbuf_1 and flop, and no dummy loads
# (they only balance, at a cost in power at every decision)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets valid \
    -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
