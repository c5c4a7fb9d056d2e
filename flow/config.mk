# rufvga_cal on sky130hd

export DESIGN_NAME     = rufvga_cal
export DESIGN_NICKNAME = rufvga_cal
export PLATFORM        = sky130hd

RUFVGA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(RUFVGA_ROOT)/rtl/rufvga_cal.sv
export SDC_FILE           = $(RUFVGA_ROOT)/flow/rufvga_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes its target in ps, while the flow would read the SDC's 20 (ns) as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Liberty corners of the supply and temperature range
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Run
export OR_SEED   = 42
export NUM_CORES = 2
