# ---------------------------------------------------------------------------
# constraint.sdc -- timing constraints of edris_ctrl
# ---------------------------------------------------------------------------

current_design edris_ctrl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# SCAN_CLK at 10 MHz
set clock_period 100.0

create_clock -name SCAN_CLK -period $clock_period [get_ports SCAN_CLK]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# a fifth of the period outside the block on each side
set io_share     0.20
set io_delay     [expr {$io_share * $clock_period}]

set logic_inputs [get_ports {RESET_B SCAN_IN LOAD}]
set outputs      [get_ports {SCAN_OUT PARITY EN_RING_HV EN_SHIFT_64}]
set supplies     [get_ports {VIN_RING_LV VVDD_RING_LV VIN_XOR3_LV VVDD_XOR3_LV \
                             VIN_XOR3_HV VVDD_XOR3_HV}]

# driven by the smallest ed_hv inverter, loaded with 5 fF
set_driving_cell -lib_cell ed_hv_inv_1 -pin Y [get_ports SCAN_CLK]
set_driving_cell -lib_cell ed_hv_inv_1 -pin Y $logic_inputs
set_load         0.005 $outputs

set_input_delay  $io_delay -clock SCAN_CLK $logic_inputs
set_output_delay $io_delay -clock SCAN_CLK $outputs

# The VIN and VVDD ports carry the supplies of the test structures through
# the header switches, not logic, so no path to or from them is timed.
set_false_path -from $supplies
set_false_path -to   $supplies
