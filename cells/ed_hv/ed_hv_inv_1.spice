* ed_hv_inv_1 -- thick-oxide inverter, drive 1
.subckt ed_hv_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
.ends ed_hv_inv_1
