export PLATFORM               = asap7

export DESIGN_NAME            = almeye_byte
export DESIGN_NICKNAME        = almeye_byte

export ALMEYE_FLOW_DIR       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ALMEYE_ROOT           := $(abspath $(ALMEYE_FLOW_DIR)/../..)

export VERILOG_FILES          = $(sort $(wildcard $(ALMEYE_ROOT)/rtl/*.sv))
export SDC_FILE               = $(ALMEYE_FLOW_DIR)/constraint.sdc

# One DQ is hardened once by almeye_dq/config.mk and placed eight times. The block's abstract comes from its
# routed database, with a timing model at each corner.
export DQ_RESULTS             = $(WORK_HOME)/results/asap7/almeye_byte_almeye_dq/base
export ADDITIONAL_LEFS        = $(DQ_RESULTS)/almeye_dq.lef
export ADDITIONAL_LIBS        = $(DQ_RESULTS)/almeye_dq_slow.lib
export MACRO_PLACEMENT_TCL    = $(ALMEYE_FLOW_DIR)/macro_placement.tcl
export PDN_TCL                = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl
export MACRO_PLACE_HALO       = 2.16 2.16
export MACRO_ROWS_HALO_X      = 1.08
export MACRO_ROWS_HALO_Y      = 1.08

# Synthesis maps onto the slow library, and repair sees both corners
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES) $(DQ_RESULTS)/almeye_dq_slow.lib
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES) $(DQ_RESULTS)/almeye_dq_fast.lib

export DIE_AREA               = 0 0 138.24 138.24
export CORE_AREA              = 2.16 2.16 136.08 136.08
export PLACE_DENSITY          = 0.45

export HOLD_SLACK_MARGIN      = 10

# A site of padding on each side of every cell gives each cell the same neighbours, so pin access runs about
# seven times faster
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The stage reports take minutes each on this design
export SKIP_REPORT_METRICS    = 1

export SKIP_LAST_GASP        ?= 1
