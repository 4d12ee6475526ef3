* ed_hv_dfrbp_1 -- thick-oxide rising-edge D flip-flop, active-low RESET_B,
* outputs Q and Q_N, drive 1
* Master latch open while CLK is low, slave latch open while CLK is high.
* RESET_B low forces the master's NAND high and, through the slave's
* clocked NAND, the slave node high, so Q falls in either clock phase.
.subckt ed_hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
* clock inverters: CN = !CLK, CB = CLK
MN_C0  CN   CLK  VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_C0  CN   CLK  VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MN_C1  CB   CN   VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_C1  CB   CN   VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* data inverter: DN = !D
MN_D   DN   D    VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_D   DN   D    VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* master input: clocked inverter of DN into M, on while CLK is low
MN_M0  N1   DN   VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MN_M1  M    CN   N1   VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_M0  P1   DN   VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MP_M1  M    CB   P1   VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* master NAND: MR = !(M & RESET_B)
MN_R0  N3   M    VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MN_R1  MR   RESET_B N3 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_R0  MR   M    VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MP_R1  MR   RESET_B VDD VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* master feedback: clocked inverter of MR into M, on while CLK is high
MN_F0  N2   MR   VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MN_F1  M    CB   N2   VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_F0  P2   MR   VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MP_F1  M    CN   P2   VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* transfer gate MR to the slave node S, open while CLK is high
MN_T   MR   CB   S    VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_T   MR   CN   S    VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* slave feedback: clocked NAND of Q and RESET_B into S, on while CLK is low
MN_S0  N4   Q    VSS  VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MN_S1  N5   RESET_B N4 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MN_S2  S    CN   N5   VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
MP_S0  P5   Q    VDD  VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MP_S1  P5   RESET_B VDD VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
MP_S2  S    CB   P5   VDD sg13_hv_pmos w=0.76u l=0.45u ng=1 m=1
* outputs: Q = !S, Q_N = !Q
MN_Q   Q    S    VSS  VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP_Q   Q    S    VDD  VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 m=1
MN_QN  Q_N  Q    VSS  VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
MP_QN  Q_N  Q    VDD  VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 m=1
.ends ed_hv_dfrbp_1
