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
# The 61 cells, some 660 um2 once resized, fill seven rows of 64 sites to
# about 80 percent. Rows snap to multiples of their 3.78 um height, so the
# lowest row starts 3.78 um up, and the other edges keep 0.96 um for the pins.
# Platform settings that do not fit a die this small:
#   PDN_TCL: TopMetal rings 5 um wide, 4.5 um off the core, and TopMetal
#     straps every 75.6 um from 13.6 um in, replaced by a grid of its own
#   CORE_MARGIN: 17.5 um round the core for those rings, which CORE_AREA
#     overrides
#   PLACE_DENSITY: 0.65, below the 0.8 to which the rows are filled
export DIE_AREA = 0 0 32.64 31.2
export CORE_AREA = 0.96 3.78 31.68 30.24
export PDN_TCL = $(PROJECT_DIR)/flow/pdn.tcl
export PLACE_DENSITY = 0.85

# no decaps in the fill, because the final netlist drops them as physical-only
# cells and the layout would then hold devices that the SPICE netlist lacks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The drivers and claims read s and sb on the nets that drive the ports. A
# port buffer would add its delay outside the claim, and a switch could then
# still conduct at its port after its claim had let the grant go.
export DONT_BUFFER_PORTS = 1
