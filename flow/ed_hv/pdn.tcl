# ---------------------------------------------------------------------------
# pdn.tcl -- power grid of the ed_hv rows
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Global connections
# ---------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# ---------------------------------------------------------------------------
# Core grid
# ---------------------------------------------------------------------------

define_pdn_grid -name core -voltage_domains CORE -pins Metal4

# follow-pins cover the cells' 1.22 um rails exactly
add_pdn_stripe -grid core -layer Metal1 -width 1.22 -followpins

# Straps of each net 20 um apart and the two nets 10 um apart, so a core of
# 50 um or more has at least two of each. They run to the die edge, where
# they are the block's VDD and VSS pins.
add_pdn_stripe -grid core -layer Metal4 -width 1.60 -pitch 20.0 -offset 5.0 \
    -extend_to_boundary

add_pdn_connect -grid core -layers {Metal1 Metal4}
