# ---------------------------------------------------------------------------
# config.mk -- ORFS design configuration of edris_ctrl
# ---------------------------------------------------------------------------

EDRIS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME          = edris_ctrl
export PLATFORM             = ed_hv
export PLATFORM_DIR         = $(EDRIS_ROOT)/build/platform/ed_hv

export VERILOG_FILES        = $(EDRIS_ROOT)/rtl/edris_ctrl.v
export SDC_FILE             = $(EDRIS_ROOT)/flow/edris_ctrl/constraint.sdc

# scripts/block.sh synthesises the RTL with flow/edris_ctrl/synth.ys, which
# keeps the instantiated decode, header drivers and parity tree as written,
# and ORFS starts from its netlist
export SYNTH_NETLIST_FILES  = $(EDRIS_ROOT)/build/edris_ctrl/synth/edris_ctrl.v

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The floorplan snaps the core to whole sites and rows, so the origin sits
# one row up (5.46 um, also 13 Metal1 tracks) and on the 0.50 um site grid,
# where the cells' rails and Metal2 tracks meet the block's; 13 rows
export DIE_AREA             = 0.00 0.00 80.00 81.90
export CORE_AREA            = 5.00 5.46 75.00 76.44

export PLACE_DENSITY        = 0.55

# ---------------------------------------------------------------------------
# Resizer
# ---------------------------------------------------------------------------

export PRE_FLOORPLAN_TCL    = $(EDRIS_ROOT)/flow/edris_ctrl/dont_touch.tcl

# ---------------------------------------------------------------------------
# Repeatability
# ---------------------------------------------------------------------------

export OR_SEED              = 7
