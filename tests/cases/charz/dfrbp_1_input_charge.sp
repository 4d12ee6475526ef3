* dfrbp_1_input_charge -- charge into one input of ed_hv_dfrbp_1 over its swing
* Written apart from edris.charz. The test fills in the corner and one source
* of each input: the switched pin's ramp (0.17 ns slew, 20 to 80 %, so a
* 0.2833 ns ramp, up at 1 ns and down at 12 ns) and a DC level on the others.
* The stored level starts where the DC operating point puts it. Q and Q_N
* carry 0.001 pF. Each window holds one edge and about 10.5 ns of settling.
.lib {models}/cornerMOShv.lib {section}
.temp {temp}
.include {netlist}
xdut clk d reset_b q q_n vdd vss ed_hv_dfrbp_1
vvdd     vdd     0 {vdd}
vvss     vss     0 0
vclk     clk     0 {clk}
vd       d       0 {d}
vreset_b reset_b 0 {reset_b}
cq       q       0 0.001p
cq_n     q_n     0 0.001p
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
