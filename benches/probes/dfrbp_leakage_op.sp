* dfrbp_leakage_op -- ed_hv_dfrbp_1 leakage at DC operating points, CLK low
* Compares with the characteriser's transient method for two stored states.
* Run from the project's root after make charz, with the kit's .spiceinit
* copied there and PDK=ihp-sg13g2: ngspice -b benches/probes/dfrbp_leakage_op.sp
.lib cornerMOShv.lib mos_tt
.temp 25
.param qset=3.3 qnset=0
.include build/extracted/ed_hv_dfrbp_1.spice
xdut clk d reset_b q q_n vdd vss ed_hv_dfrbp_1
vvdd vdd 0 3.3
vvss vss 0 0
vclk clk 0 0
vd d 0 0
vreset_b reset_b 0 3.3
.nodeset v(q)={qset} v(q_n)={qnset}
.control
op
let stored_1 = -3.3*i(vvdd)
echo "leakage_stored_1 = $&stored_1 W, Q at $&v(q) V"
alterparam qset=0
alterparam qnset=3.3
reset
op
let stored_0 = -3.3*i(vvdd)
echo "leakage_stored_0 = $&stored_0 W, Q at $&v(q) V"
quit
.endc
.end
