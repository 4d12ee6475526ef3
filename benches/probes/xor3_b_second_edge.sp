* xor3_b_second_edge -- charge into B of ed_hv_xor3_1 over four edges
* A low and C high, X on 0.001 pF, 0.17 ns slew (a 0.2833 ns ramp), each
* window one edge and about 10.5 ns of settling. The first rise starts from
* the DC operating point, the second from the state that the fall left.
* Run from the project's root after make extract, with the kit's
* .spiceinit copied there, set num_threads=1 added to it, and PDK=ihp-sg13g2:
* ngspice -b benches/probes/xor3_b_second_edge.sp
.lib cornerMOShv.lib mos_tt
.temp 25
.include build/extracted/ed_hv_xor3_1.spice
xdut a b c x vdd vss ed_hv_xor3_1
vvdd vdd 0 3.3
vvss vss 0 0
va   a 0 0
vb   b 0 pwl(0 0 1n 0 1.283333n 3.3 12n 3.3 12.283333n 0 23n 0 23.283333n 3.3
+             34n 3.3 34.283333n 0)
vc   c 0 3.3
cx   x 0 0.001p
.option method=gear reltol=1e-5
.control
tran 2p 45n 0 5p
meas tran q_rise_1 integ i(vb) from=0.5n to=11.5n
meas tran q_fall_1 integ i(vb) from=11.5n to=22.5n
meas tran q_rise_2 integ i(vb) from=22.5n to=33.5n
meas tran q_fall_2 integ i(vb) from=33.5n to=45n
let c_rise_1 = -q_rise_1/3.3
let c_fall_1 = q_fall_1/3.3
let c_rise_2 = -q_rise_2/3.3
let c_fall_2 = q_fall_2/3.3
print c_rise_1 c_fall_1 c_rise_2 c_fall_2
quit
.endc
.end
