BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)
THSTUDY_CELLS := th22_1 th23_1 th22m_1 th23m_1 th44_1 th44m_1 th24comp_1 th24compm_1 thxor0_1 thxor0m_1

export DESIGN_NAME = library_block
export DESIGN_NICKNAME = library
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/library.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# OUTPUT FOLDERS

export WORK_HOME ?= $(PROJECT_DIR)/build/blocks/library/flow

# OWN CELLS

# The Liberty is the library configuration's, which holds every cell. The
# platform reads Liberty per corner, so ADDITIONAL_LIBS is not used.
export ADDITIONAL_LEFS = $(THSTUDY_CELLS:%=$(PROJECT_DIR)/build/lef/%.lef)
export ADDITIONAL_GDS = $(THSTUDY_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/build/lib/thstudy_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/thstudy_slow_1p08V_125C.lib

# FLOORPLAN

export DIE_AREA = 0 0 57.12 56.70
export CORE_AREA = 4.8 3.78 52.32 52.92
export PDN_TCL = $(PROJECT_DIR)/blocks/central/pdn.tcl

# PLACEMENT

# Timing-driven placement would remove the port buffers of the netlist, so it
# is off and the flow adds no port buffers of its own. The core is sized for
# 60% utilisation, and global placement needs a target density above that.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.7

# FILL

# Fill cells only, because the kit's decap cells can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
