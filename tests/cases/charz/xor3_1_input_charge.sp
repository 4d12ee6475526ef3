* xor3_1_input_charge -- charge into one input of ed_hv_xor3_1 over its swing
* Written apart from edris.charz. The test fills in the corner and one source
* of each input: the switched pin's ramp (0.17 ns slew, 20 to 80 %, so a
* 0.2833 ns ramp, up at 1 ns and down at 12 ns) and a DC level on the others.
* X carries 0.001 pF. Each window holds one edge and about 10.5 ns of settling.
.lib {models}/cornerMOShv.lib {section}
.temp {temp}
.include {netlist}
xdut a b c x vdd vss ed_hv_xor3_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va   a 0 {a}
vb   b 0 {b}
vc   c 0 {c}
cx   x 0 0.001p
.option method=gear reltol=1e-5
.control
tran 2p 23n 0 5p
meas tran q_rise integ i(v{pin}) from=0.5n to=11.5n
meas tran q_fall integ i(v{pin}) from=11.5n to=23n
echo "EDRIS q_rise $&q_rise"
echo "EDRIS q_fall $&q_fall"
quit
.endc
.end
