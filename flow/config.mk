# ORFS configuration of the control logic on sky130hd
export DESIGN_NAME = gouvel_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gouvel_control.sv \
                       $(PROJECT_ROOT)/rtl/gouvel_trim_sequencer.sv \
                       $(PROJECT_ROOT)/rtl/gouvel_tgc_decode.sv
export SYNTH_HDL_FRONTEND = slang
# The kit's full-adder cells are slow at the slow corner; plain gates meet 200 MHz sooner.
export ADDER_MAP_FILE :=
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The die is larger than the cells need so that the stock grid gets two met4 and met5 straps.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.55

export NUM_CORES = 2
export OR_SEED = 1
