* tie_netlist.spice -- a tie cell whose outputs hold each other's device on
.subckt ed_hv_tie L_HI L_LO VDD VSS
X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.9u l=0.45u
X1 L_LO L_HI VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends ed_hv_tie
