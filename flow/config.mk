export PLATFORM    = asap7
export DESIGN_NAME = lane_logic

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 500

# The platform maps every adder onto the kit's full-adder cells, which ABC cannot restructure.
# The PRBS error count then became a chain of about twenty of them, 1.9 ns of a 2 ns word at the
# slow corner, so adders are left to ABC.
export ADDER_MAP_FILE =

# Data-only registers have no reset, and with the platform's list alone synthesis maps them onto
# DFFHQx4, whose output needs no inverter. The kit's plain DFFHQNx1 is a fifth smaller, so the x4
# flop is added to the platform's list, which an ordinary assignment here would not reach.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_R

# CORNERS
# Synthesis maps against the slow library, and every later step times both.
export CORNER   = WC
export CORNERS  = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# At the platform's placement density of 0.60 the detailed router met 1573 violations in its
# first pass at 4 minutes a pass, so the cells are spread further.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.50

# PLACEMENT
# Outputs are left unbuffered. A port buffer on clk_word sits on the word clock's own net, and
# the tree builder then skips that clock (CTS-0105).
export BUFFER_PORTS_ARGS = -inputs

# The stock repair gives the unused set or reset pin of every flop with a reset a tie cell of its own.
# Those that global placement puts in one 5 um square are merged onto one tie.
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)/tie_merge.tcl

# REPAIR
# Routed parasitics cost the PRBS error count about 30 ps against the estimate after placement,
# so setup is repaired with a margin before routing.
export SETUP_SLACK_MARGIN = 40
export HOLD_SLACK_MARGIN  = 20

# ROUTING
# Global routing has already made the pin access points, so the detailed router takes them as
# they are. DETAILED_ROUTE_ARGS replaces the flow's own arguments, which are repeated here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
