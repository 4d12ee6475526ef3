* ed_hv_mux2_1 -- thick-oxide two-input multiplexer, X = S ? A1 : A0, drive 1
* Each data input is inverted, passed by a transmission gate that S or its
* complement opens, and the shared node is inverted again to X.
.subckt ed_hv_mux2_1 A0 A1 S X VDD VSS
* select inverter: SN = !S
MN_S   SN   S    VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_S   SN   S    VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* A0 path: inverted to A0N, passed while S is low
MN_A0  A0N  A0   VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_A0  A0P  A0   VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MN_T0  A0N  SN   XN   VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_T0  A0P  S    XN   VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* A1 path: inverted to A1N, passed while S is high
MN_A1  A1N  A1   VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_A1  A1P  A1   VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MN_T1  A1N  S    XN   VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_T1  A1P  SN   XN   VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* output inverter
MN_X   X    XN   VSS  VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
MP_X   X    XN   VDD  VDD sg13_hv_pmos w=1.04u l=0.45u ng=1 m=1
.ends ed_hv_mux2_1
