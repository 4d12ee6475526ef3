* ed_hv_tie -- thick-oxide tie cell, L_HI and L_LO each from a drain
* The PMOS gate is L_LO and the NMOS gate is L_HI, so each output holds
* the other's transistor on; no gate sits on a rail.
.subckt ed_hv_tie L_HI L_LO VDD VSS
MP0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.9u l=0.45u ng=1 m=1
MN0 L_LO L_HI VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
.ends ed_hv_tie
