export DESIGN_NAME = control
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/control.sv
export SDC_FILE = $(PROJECT_DIR)/flow/control.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the stock grid puts its TopMetal straps 13.6 um into the core and needs
# some 54 um of core width for them, far more than the logic needs
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.65

# no decaps in the fill, because the final netlist drops them as physical-only
# cells and the layout would then hold devices that the SPICE netlist lacks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the switch drivers and state detectors stay whole, so that synthesis cannot
# fold the interlocks into the steady-state decode
export SYNTH_KEEP_MODULES = switch_driver switch_open switch_closed

# each interlock waits on the net that drives its switch's port. A port buffer
# would add its delay outside that loop, and let a switch start to close
# before the port of the one it waits for has opened.
export DONT_BUFFER_PORTS = 1
