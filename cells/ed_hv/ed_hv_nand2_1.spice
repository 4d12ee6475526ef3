* ed_hv_nand2_1 -- thick-oxide two-input NAND, drive 1
* Two NMOS stacks of 1.0 um devices in parallel match the pull-down of
* ed_hv_inv_1; each PMOS is two 0.95 um fingers.
.subckt ed_hv_nand2_1 A B Y VDD VSS
MN0 Y B N0 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 N0 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 Y B N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN3 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=2 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=2 m=1
.ends ed_hv_nand2_1
