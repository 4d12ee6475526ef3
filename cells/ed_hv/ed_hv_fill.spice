* ed_hv_fill -- one-site filler: rails and wells, no device
.subckt ed_hv_fill VDD VSS
.ends ed_hv_fill
