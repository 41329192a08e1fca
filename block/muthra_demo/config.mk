# ------------------------------------------------------------------------------
# config.mk   ORFS design muthra_demo on ihp-sg13g2
# ------------------------------------------------------------------------------

BLOCK_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MUTHRA_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = muthra_demo
export DESIGN_NICKNAME = muthra_demo
export PLATFORM        = ihp-sg13g2
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Netlist and views
# ------------------------------------------------------------------------------

export VERILOG_FILES = $(BLOCK_DIR)/muthra_demo.v

# MUTHRA_KIT_ONLY=1 builds the same RTL from kit cells alone, for comparison
ifeq ($(MUTHRA_KIT_ONLY),1)
export VERILOG_DEFINES = -D KIT_ONLY
else
export ADDITIONAL_LEFS      = $(MUTHRA_ROOT)/build/lef/muthra.lef
export ADDITIONAL_GDS       = $(MUTHRA_ROOT)/build/gds/muthra.gds
export ADDITIONAL_TYP_LIBS  = $(MUTHRA_ROOT)/build/lib/muthra_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(MUTHRA_ROOT)/build/lib/muthra_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(MUTHRA_ROOT)/build/lib/muthra_fast_1p32V_m40C.lib

# dont_touch on the muthra instances, lifted while the power grid connects them
export POST_SYNTH_TCL = $(BLOCK_DIR)/keep_muthra.tcl
export PRE_PDN_TCL    = $(BLOCK_DIR)/release_muthra.tcl
export POST_PDN_TCL   = $(BLOCK_DIR)/keep_muthra.tcl
endif

# every flow step times all three corners
export CORNERS = typ slow fast

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# TopMetal2 straps need a core over 60 um wide; the 20 um margin keeps the
# output pins clear of the ring's via stacks
export DIE_AREA    = 0 0 120 120
export CORE_AREA   = 20 20 100 100
export CORE_MARGIN = 20

export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 1
export OR_SEED   = 1

# the router's violations placed after every iteration
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/route_reports.tcl
