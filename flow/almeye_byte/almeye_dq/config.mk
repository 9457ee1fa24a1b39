export PLATFORM               = asap7

export DESIGN_NAME            = almeye_dq
export DESIGN_NICKNAME        = almeye_byte_almeye_dq

export ALMEYE_BLOCK_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ALMEYE_ROOT           := $(abspath $(ALMEYE_BLOCK_DIR)/../../..)

export VERILOG_FILES          = $(ALMEYE_ROOT)/rtl/almeye_dq.sv $(ALMEYE_ROOT)/rtl/almeye_rx_word.sv \
                                $(ALMEYE_ROOT)/rtl/almeye_prbs.sv
export SDC_FILE               = $(ALMEYE_BLOCK_DIR)/constraint.sdc

# Synthesis maps onto the slow library, and repair sees both corners
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

export DIE_AREA               = 0 0 30.24 30.24
export CORE_AREA              = 1.08 1.08 29.16 29.16
export PLACE_DENSITY          = 0.65

export PDN_TCL                = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MIN_ROUTING_LAYER      = M2
export MAX_ROUTING_LAYER      = M5
export IO_PLACER_H            = M2 M4
export IO_PLACER_V            = M3 M5
export GND_NETS_VOLTAGES      =
export PWR_NETS_VOLTAGES      =

export HOLD_SLACK_MARGIN      = 10

# Placement without the timing-driven passes saves minutes; repair after the tree and after global routing
# closes timing. ABC's area script gives this block more cells than its speed script, so it keeps the default.
export GPL_TIMING_DRIVEN      = 0

# A site of padding on each side of every cell gives each cell the same neighbours, so pin access, which took
# most of global routing, runs about seven times faster
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export SKIP_REPORT_METRICS    = 1
export SKIP_LAST_GASP        ?= 1

export IO_CONSTRAINTS         = $(ALMEYE_BLOCK_DIR)/io.tcl
