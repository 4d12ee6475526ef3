* ed_hv_hdrsw_8 -- thick-oxide NMOS header, eight fingers of the inverter's NMOS
.subckt ed_hv_hdrsw_8 EN VIN VVDD VDD VSS
MN0 VIN EN VVDD VSS sg13_hv_nmos w=8.0u l=0.45u ng=8 m=1
.ends ed_hv_hdrsw_8
