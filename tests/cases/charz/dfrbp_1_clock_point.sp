* dfrbp_1_clock_point -- ed_hv_dfrbp_1, CLK to Q at one grid point, written apart from edris.charz
* CLK slew 0.02 ns (20 to 80 %, so a 0.0333 ns ramp), 0.06 pF on Q, 0.001 pF on Q_N,
* typ_3p30V_25C. RESET_B clears the state, a first CLK edge loads a 1 (Q rises),
* D falls while CLK is low, and a second edge loads a 0 (Q falls). Each energy is
* the supply's over a window that holds only its clock edge, less the load's
* C V^2 where Q rises; leakage (a few pW) adds under 1e-19 J over 10 ns.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut clk d reset_b q q_n vdd vss ed_hv_dfrbp_1
vvdd vdd 0 3.3
vvss vss 0 0
vreset_b reset_b 0 pwl(0 0 0.3n 0 0.6n 3.3)
vd d 0 pwl(0 3.3 14n 3.3 14.3n 0)
vclk clk 0 pwl(0 0 2n 0 2.0333333n 3.3 12n 3.3 12.0333333n 0 24n 0 24.0333333n 3.3)
cq q 0 0.06p
cq_n q_n 0 0.001p
.option method=gear reltol=1e-5
.control
tran 1p 34.5n 0 2p
meas tran rise_delay trig v(clk) val=1.65 rise=1 targ v(q) val=1.65 rise=1
meas tran fall_delay trig v(clk) val=1.65 rise=2 targ v(q) val=1.65 fall=1
meas tran rise_slew trig v(q) val=0.66 rise=1 targ v(q) val=2.64 rise=1
meas tran fall_slew trig v(q) val=2.64 fall=1 targ v(q) val=0.66 fall=1
let power = -v(vdd)*i(vvdd)
meas tran rise_supply integ power from=1.9n to=11.9n
meas tran fall_supply integ power from=23.9n to=33.9n
let rise_energy = rise_supply - 0.06e-12*3.3*3.3
let fall_energy = fall_supply
echo "EDRIS rise_delay $&rise_delay"
echo "EDRIS fall_delay $&fall_delay"
echo "EDRIS rise_slew $&rise_slew"
echo "EDRIS fall_slew $&fall_slew"
echo "EDRIS rise_energy $&rise_energy"
echo "EDRIS fall_energy $&fall_energy"
quit
.endc
.end
