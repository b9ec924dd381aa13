BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)
THSTUDY_CELLS := th22_1 th23_1 th22m_1 th23m_1

export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/central.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# OUTPUT FOLDERS

export WORK_HOME ?= $(PROJECT_DIR)/build/blocks/central/flow

# OWN CELLS

# The cells come from build/ rather than views/, so the block holds them as
# drawn now. The platform takes Liberty per corner (ADDITIONAL_TYP_LIBS and
# ADDITIONAL_SLOW_LIBS), not ADDITIONAL_LIBS.
export ADDITIONAL_LEFS = $(THSTUDY_CELLS:%=$(PROJECT_DIR)/build/lef/%.lef)
export ADDITIONAL_GDS = $(THSTUDY_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/build/lib/central_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/central_slow_1p08V_125C.lib

# FLOORPLAN

export DIE_AREA = 0 0 50.4 45.36
export CORE_AREA = 4.8 3.78 45.6 41.58
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl

# PLACEMENT

# Timing-driven placement removes buffers, and the port buffers are part of
# the netlist, so it is off and no further port buffers are added.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.6

# FILL

# The kit's decap cells can break M1.b, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
