* dfrbp_1_constraint_point -- ed_hv_dfrbp_1, one setup or hold probe, written apart from edris.charz
* typ_3p30V_25C, 0.001 pF on Q and on Q_N. RESET_B clears the state, a first CLK
* edge loads the prior level of D, D moves to its level before the edge under
* test while CLK is low, and CLK rises again with its 50 % crossing at 20 ns.
* D then ramps to its level after, its 50 % crossing skew ns after CLK's
* (negative: D first). Slews are 20 to 80 %, so a ramp lasts slew / 0.6.
* The CLK to Q delay runs to Q's last crossing in the direction it must move;
* with no such crossing the measure prints no value.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}

* ---------------------------------------------------------------------------
* Probe
* ---------------------------------------------------------------------------
.param clock_ramp = '{clock_slew}e-9 / 0.6'
.param data_ramp  = '{data_slew}e-9 / 0.6'
.param edge       = 20e-9
.param data_cross = 'edge + {skew}e-9'
.param prior      = {prior}
.param before     = {before}
.param after      = {after}

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xdut clk d reset_b q q_n vdd vss ed_hv_dfrbp_1
vvdd     vdd     0 3.3
vvss     vss     0 0
vreset_b reset_b 0 pwl(0 0 0.3n 0 0.6n 3.3)
vclk     clk     0 pwl(0 0 2n 0 '2e-9 + clock_ramp' 3.3 8n 3.3 '8e-9 + clock_ramp' 0
+                      'edge - clock_ramp / 2' 0 'edge + clock_ramp / 2' 3.3)
vd       d       0 pwl(0 'prior' 11n 'prior' 11.1n 'before'
+                      'data_cross - data_ramp / 2' 'before' 'data_cross + data_ramp / 2' 'after')
cq       q       0 0.001p
cq_n     q_n     0 0.001p
.option method=gear reltol=1e-5

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.control
tran 1p 32n 0 2p
meas tran clock_to_q trig v(clk) val=1.65 rise=2 targ v(q) val=1.65 {q_edge}=LAST
meas tran q_final find v(q) at=32n
echo "EDRIS clock_to_q $&clock_to_q"
echo "EDRIS q_final $&q_final"
quit
.endc
.end
