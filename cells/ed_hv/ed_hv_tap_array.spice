* ed_hv_tap_array -- taps over taps one site apart; ties only, no device
.subckt ed_hv_tap_array VDD VSS
.ends ed_hv_tap_array
