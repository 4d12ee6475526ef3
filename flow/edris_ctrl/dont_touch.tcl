# ---------------------------------------------------------------------------
# dont_touch.tcl -- header supply nets kept from the resizer
# ---------------------------------------------------------------------------
# Sourced by ORFS before the floorplan (PRE_FLOORPLAN_TCL); the marks are
# kept in the database through every later step.

# Each VIN and VVDD net joins an inout port to an inout header pin, for
# which repair_design can't build a tree from the global routes (RSZ-0074).
# They carry the structures' supplies, not logic, so nothing is buffered on
# them.
set_dont_touch [get_nets {VIN_* VVDD_*}]
