#----------------------------------------------------------------------
# config.mk  stock-flow settings for ctrl on sky130hd
#----------------------------------------------------------------------
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/ctrl.sdc

#----------------------------------------------------------------------
# floorplan
#----------------------------------------------------------------------
# The core spans two pitches of the met4 and met5 straps, which a
# utilisation-sized core of about 40 cells would not.
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.45

#----------------------------------------------------------------------
# timing corners
#----------------------------------------------------------------------
# Slow is the kit's slowest library below the 1.45 V supply (cold is
# slower than hot at this voltage), fast its fastest at 1.65 V.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1
