* ed_hv_tap -- NWell and substrate ties for a row of tapless cells
.subckt ed_hv_tap VDD VSS
.ends ed_hv_tap
