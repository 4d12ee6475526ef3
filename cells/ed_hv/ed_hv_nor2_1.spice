* ed_hv_nor2_1 -- thick-oxide two-input NOR, drive 1
* Two PMOS stacks of 1.9 um devices in parallel match the pull-up of
* ed_hv_inv_1; each NMOS is two 0.5 um fingers.
.subckt ed_hv_nor2_1 A B Y VDD VSS
MP0 Y B P0 VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MP1 P0 A VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MP2 Y B P1 VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MP3 P1 A VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
.ends ed_hv_nor2_1
