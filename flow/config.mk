# SAR control on sky130hd

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

PDK_ROOT ?= /opt/pdk
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/sar_ctrl.sdc

# Give abc the clock period
# The flow's own search of the SDC would find the Tcl variable, not a number.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Keep the falling-edge flops that reset to 1 on dfbbn
# Without dfstp and dfsbp, they cannot become rising-edge flops behind a clock
# inverter, as in synth/synth.ys.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_*

# Time the slow and fast corners
# ss at 1.60 V and -40 C is the kit view nearest the converter's ss_cold
# corner (1.62 V, -40 C), and it is slower than ss at 100 C. ff at 1.95 V and
# -40 C gives a shorter flop clock-to-output than ff at 100 C, so it is the
# harder of the two for hold, and it lies inside the converter's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Buffer the ports with buf_2
# Left to itself, buffer_ports picks clkdlybuf4s15_1, a delay cell that adds
# about 0.5 ns to every output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair timing after the tree
# The tree's latency moves the port budgets, so setup and hold are repaired
# after it, with the SDC read again by the post-tree script.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SAR_CTRL_SDC = $(DESIGN_DIR)/sar_ctrl.sdc

# Run on two threads
export NUM_CORES = 2
