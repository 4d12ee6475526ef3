* inv_1_point -- ed_hv_inv_1 at one grid point, written apart from edris.charz
* Slew 0.02 ns (20 to 80 %, so a 0.0333 ns ramp), load 0.06 pF, typ_3p30V_25C.
* Internal energy is the supply's energy over the edge, less the load's C V^2
* on the rising output; leakage (below 1 pW) is left in, as it adds under
* 1e-20 J to figures near 1e-14 J.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut a y vdd vss ed_hv_inv_1
vvdd vdd 0 3.3
vvss vss 0 0
va a 0 pwl(0 0 1n 0 1.0333333n 3.3 6n 3.3 6.0333333n 0)
cy y 0 0.06p
.option method=gear reltol=1e-5
.control
tran 1p 11n 0 2p
meas tran fall_delay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
meas tran rise_delay trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
meas tran fall_slew trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
meas tran rise_slew trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1
let power = -v(vdd)*i(vvdd)
meas tran fall_supply integ power from=0.5n to=6n
meas tran rise_supply integ power from=6n to=11n
let fall_energy = fall_supply
let rise_energy = rise_supply - 0.06e-12*3.3*3.3
echo "EDRIS fall_delay $&fall_delay"
echo "EDRIS rise_delay $&rise_delay"
echo "EDRIS fall_slew $&fall_slew"
echo "EDRIS rise_slew $&rise_slew"
echo "EDRIS fall_energy $&fall_energy"
echo "EDRIS rise_energy $&rise_energy"
quit
.endc
.end
