export DESIGN_NAME = hg_seq
export DESIGN_NICKNAME = hg_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HG_ROOT)/rtl/hg_seq.sv
export SDC_FILE = $(HG_ROOT)/flow/hg_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow repairs both corners that the script judges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
