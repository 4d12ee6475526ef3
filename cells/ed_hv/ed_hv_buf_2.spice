* ed_hv_buf_2 -- thick-oxide buffer, an ed_hv_inv_1 stage driving a drive-2 stage
.subckt ed_hv_buf_2 A X VDD VSS
MN0 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 N1 A VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MN1 X N1 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2 m=1
MP1 X N1 VDD VDD sg13_hv_pmos w=3.8u l=0.45u ng=2 m=1
.ends ed_hv_buf_2
