* ed_hv_xor3_1 -- thick-oxide three-input XOR, one complementary stage
* Input inverters give AN, BN and CN. Each network has four branches of
* three devices, one branch for each input state that it drives X to;
* devices are listed in their order along the drawn row. NMOS 0.30 um
* (the kit's least), PMOS 1.10 um, the width at which a three-device
* PMOS stack conducts as much as the NMOS stack at typ_3p30V_25C.
.subckt ed_hv_xor3_1 A B C X VDD VSS

* input inverters
MNA AN A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPA AN A VDD VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MNB BN B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPB BN B VDD VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MNC CN C VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MPC CN C VDD VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1

* pull-down: X low for 000, 011, 101 and 110
MN0  VSS AN N01 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN1  N01 BN N02 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN2  N02 CN X   VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN3  X   AN N11 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN4  N11 B  N12 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN5  N12 C  VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN6  VSS A  N21 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN7  N21 BN N22 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN8  N22 C  X   VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN9  X   A  N31 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN10 N31 B  N32 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MN11 N32 CN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* pull-up: X high for 111, 100, 010 and 001, on the same gates
MP0  VDD AN P01 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP1  P01 BN P02 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP2  P02 CN X   VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP3  X   AN P11 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP4  P11 B  P12 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP5  P12 C  VDD VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP6  VDD A  P21 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP7  P21 BN P22 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP8  P22 C  X   VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP9  X   A  P31 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP10 P31 B  P32 VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
MP11 P32 CN VDD VDD sg13_hv_pmos w=1.1u l=0.45u ng=1 m=1
.ends ed_hv_xor3_1
