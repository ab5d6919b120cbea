# Showcase block flow

export DESIGN_NAME = showcase
export PLATFORM = ihp-sg13g2

# Point at the repository and the platform copy
VUMAJ_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export PLATFORM_DIR = $(VUMAJ_ROOT)/build/blocks/platform/ihp-sg13g2

# Read the junction rows first, because they define the widths of their ports
export VERILOG_FILES = $(VUMAJ_ROOT)/build/blocks/showcase/junctions.v $(VUMAJ_ROOT)/blocks/showcase/showcase.v
export SDC_FILE = $(VUMAJ_ROOT)/blocks/showcase/constraint.sdc

# Name the vumaj views, which vumaj/block.py copies into the platform
VUMAJ_LEF = build/views/vumaj.lef
VUMAJ_TYP_LIB = build/views/vumaj_typ_1p20V_25C.lib
VUMAJ_SLOW_LIB = build/views/vumaj_slow_1p08V_125C.lib

export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/$(notdir $(VUMAJ_LEF))
export ADDITIONAL_TYP_LIBS = $(PLATFORM_DIR)/lib/$(notdir $(VUMAJ_TYP_LIB))
export ADDITIONAL_SLOW_LIBS = $(PLATFORM_DIR)/lib/$(notdir $(VUMAJ_SLOW_LIB))
export ADDITIONAL_GDS = $(sort $(wildcard $(PLATFORM_DIR)/gds/vumaj/*.gds))

# Time at both corners
export CORNERS = typ slow

# Join flattened instance names with _
export SYNTH_HIER_SEPARATOR = _

# Size the die
# The kit's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125

# Fix the junction rows after the floorplan and place the rest densely
export POST_FLOORPLAN_TCL = $(VUMAJ_ROOT)/build/blocks/showcase/junctions.tcl
export PLACE_DENSITY = 0.88

# Close the rows with fill cells
# The kit's decap cells break rule M1.b, so FILL_CELLS names its fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
