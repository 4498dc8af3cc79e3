# ORFS configuration of elv_pipe2, run from the project root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=glue/config.mk
# ELV_LIBS points the flow at another folder of our Liberty files.
GLUE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(GLUE_DIR)/..)
ELV_LIBS ?= $(PROJECT_ROOT)/lib
ROW_CELLS = elv_dly_l1 elv_dly_l4 elv_c2 elv_c2r

export DESIGN_NAME = elv_pipe2
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(PROJECT_ROOT)/build/glue

export VERILOG_FILES = $(GLUE_DIR)/elv_pipe2.v
export SDC_FILE = $(GLUE_DIR)/elv_pipe2.sdc
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(PROJECT_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(ELV_LIBS)/elvimo_tt_1p20V_25C.lib
# The platform reads extra Liberty for its typical corner from this list alone.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# FLOORPLAN
# The platform's core ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export IO_CONSTRAINTS = $(GLUE_DIR)/pins.tcl

# Decap cells break M1.b in the kit's DRC, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Ports stay as the netlist has them, and no cell or net is resized, buffered or removed.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(GLUE_DIR)/keep.tcl

export OR_SEED = 1
# From nproc, but at most 4: global placement of this block took 19 s on 8 threads and under 1 s on 4,
# with the same result.
export NUM_CORES ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))
