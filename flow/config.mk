# ORFS design config of the obtick block (tests/cases/obtick_block.v) on ihp-sg13g2.
# Run through `make -C flow` / `obtick flow`, which set OBTICK_ROOT, OBTICK_LIB_DIR, OBTICK_CDL and
# WORK_HOME (outside $(FLOW_HOME)).  No absolute machine paths here.
OBTICK_ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OBTICK_LIB_DIR ?= $(OBTICK_ROOT)/lib
OBTICK_CDL     ?= $(OBTICK_ROOT)/build/obtick.cdl

export DESIGN_NAME     = obtick_block
export DESIGN_NICKNAME = obtick_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(OBTICK_ROOT)/tests/cases/obtick_block.v
export SDC_FILE      = $(OBTICK_ROOT)/flow/constraint.sdc

# The obtick library beside the shipped cells.  On ihp-sg13g2 LIB_FILES is built from
# ADDITIONAL_TYP_LIBS (ADDITIONAL_LIBS is only used for black-boxing), and the platform's
# SLOW/FAST_LIB_FILES take ADDITIONAL_SLOW/FAST_LIBS.
export ADDITIONAL_LEFS      = $(OBTICK_ROOT)/lef/obtick.lef
export ADDITIONAL_TYP_LIBS  = $(OBTICK_LIB_DIR)/obtick_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OBTICK_LIB_DIR)/obtick_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(OBTICK_LIB_DIR)/obtick_fast_1p32V_m40C.lib
export ADDITIONAL_LIBS      = $(ADDITIONAL_TYP_LIBS)
export ADDITIONAL_GDS       = $(OBTICK_ROOT)/build/obtick.gds
export CDL_FILE             = $(OBTICK_CDL)

# Fixed seed of the detailed router, so a rerun on the same inputs routes alike: ORFS hands $OR_SEED
# from the environment to `detailed_route -or_seed` (scripts/detail_route.tcl); exported from here, which
# every ORFS sub-make includes again (DESIGN_CONFIG), and no obtick command line overrides it.
export OR_SEED = 42

# Hand-instantiated obtick cells only: never picked by abc, dfflibmap or the resizer.
export DONT_USE_CELLS += obt_*

# The clock buffers/receiver (buffer functions) were deleted by remove_buffers in timing-driven
# global placement: they are dont_touch except during CTS (see flow/dont_touch.tcl).
export POST_PDN_TCL      = $(OBTICK_ROOT)/flow/dont_touch.tcl
export PRE_CTS_TCL       = $(OBTICK_ROOT)/flow/dont_touch_release.tcl
export POST_CTS_TCL      = $(OBTICK_ROOT)/flow/dont_touch.tcl

# Decaps first, then fillers for the gaps: kit DRC is clean and kit LVS matches with both in this
# block (a note from another design said decaps broke M1.b; not seen here, and the flow's own kit
# DRC on the merged GDS would catch it).  obtick/flow.py checks the routed CDL holds both kinds.
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

# A tiny die: the PDN (TopMetal straps at a 75.6 um pitch) needs explicit areas.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 30.24 30.24 119.52 119.7
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Timing repair (resizer, hold buffers) at both sign-off corners, not only at typ: with only typ
# the slow corner kept a removal violation (rst_n against a divided clock).
export CORNERS = typ slow
