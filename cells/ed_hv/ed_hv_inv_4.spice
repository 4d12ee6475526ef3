* ed_hv_inv_4 -- thick-oxide inverter, drive 4, four fingers of ed_hv_inv_1
.subckt ed_hv_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=4 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=7.6u l=0.45u ng=4 m=1
.ends ed_hv_inv_4
