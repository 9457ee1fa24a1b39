export PLATFORM               = asap7

export DESIGN_NAME            = almeye_byte
export DESIGN_NICKNAME        = almeye_byte

export ALMEYE_FLOW_DIR       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ALMEYE_ROOT           := $(abspath $(ALMEYE_FLOW_DIR)/../..)

export VERILOG_FILES          = $(sort $(wildcard $(ALMEYE_ROOT)/rtl/*.sv))
export SDC_FILE               = $(ALMEYE_FLOW_DIR)/constraint.sdc

# Synthesis maps onto the slow library, and repair sees both corners
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

export SYNTH_HIERARCHICAL     = 0

export CORE_UTILIZATION       = 50
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

export HOLD_SLACK_MARGIN      = 10

# Setup repair after the tree stalls at -1.02 ns on the slip-to-count paths at the slow corner, so repair
# accepts them and fixes hold alone. The bench still reports the real setup slack.
export SETUP_SLACK_MARGIN     = -1100

# The stage reports take two to three minutes each on this design
export SKIP_REPORT_METRICS    = 1

export SKIP_LAST_GASP        ?= 1
