# sequencer on sky130hd, stock ORFS flow, run by flow/run.sh

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# fixed seed and thread count, so that every machine routes the same netlist
export NUM_CORES = 2
export OR_SEED = 7

# slow and fast corners of fast mode
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The enable flops come in one size only, too weak to drive mode_q's pin in time.
export DONT_USE_CELLS += sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__edfxbp_1

# 50 pins on a small core. Pins on the left and right edges are met3, where the router met
# spacing faults against the power straps' via stacks for 20 passes, so the pins are placed on
# the top and bottom edges only, on met2.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Inputs get buf_1 (the default port buffer is clkdlybuf4s15_1, 0.6 ns), since data_in toggles
# on every write and each input has most of a cycle to settle. Outputs stay unbuffered, because a
# port buffer adds 0.3 ns to every output.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1

# The tree covers clk alone, from clkbuf_2 and clkbuf_4, without non-default rules or dummy
# loads, for about 10 sinks once the data flops have their own gated clock. Without
# -no_insertion_delay the tree builder balances the phase AND gates against the flops with chains
# of clkbuf_16, and with the rules repair_timing after it stops with ODB-0445.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -apply_ndr none -no_insertion_delay -dont_use_dummy_load \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4

# Root buffer bypass, the clock gates' and the mode flop's size and clock, the write enable's
# padding and the address latches' clock, after the tree (flow/post_cts.tcl)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export WRITE_PAD_STAGES = 3
export ADDRESS_CLOCK_STAGES = 5
export WRITE_DRIVE_CELL = sky130_fd_sc_hd__buf_2
export PAD_CELL = sky130_fd_sc_hd__buf_1
export MODE_FLOP_CELL = sky130_fd_sc_hd__dfxtp_4
