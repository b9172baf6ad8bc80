export DESIGN_NAME = bowfin_ctrl
export DESIGN_NICKNAME = bowfin_ctrl
export PLATFORM = sky130hd

# the package first, as slang reads the files in order
export VERILOG_FILES = $(addprefix $(BOWFIN_ROOT)/rtl/, \
	bowfin_ctrl_pkg.sv bowfin_sync.sv bowfin_ctrl_fb_counter.sv bowfin_ctrl_count.sv \
	bowfin_ctrl_divide.sv bowfin_ctrl_lock.sv bowfin_ctrl_sequencer.sv \
	bowfin_ctrl_registers.sv bowfin_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(BOWFIN_ROOT)/flow/bowfin_ctrl.sdc
export BOWFIN_SDC = $(SDC_FILE)

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the SDC read again for propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BOWFIN_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 40
