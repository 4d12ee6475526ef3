* xor3_1_leakage_point -- ed_hv_xor3_1 supply power in one input state
* A at 0 V, B and C at 3.3 V (!A&B&C, X low), typ_3p30V_25C, X loaded with
* 0.001 pF. One DC operating point from a fresh circuit, written apart from
* edris.charz. gmin is lowered to 1e-15 S, so the solver's shunts carry a few
* fA against a leakage current near 1 pA.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut a b c x vdd vss ed_hv_xor3_1
vvdd vdd 0 3.3
vvss vss 0 0
va   a 0 0
vb   b 0 3.3
vc   c 0 3.3
cx   x 0 0.001p
.option reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
op
let power = -3.3*i(vvdd)
let level = v(x)
echo "EDRIS power $&power"
echo "EDRIS level $&level"
quit
.endc
.end
