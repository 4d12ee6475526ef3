* hdrsw_gate_charge -- gate charge of an 8/0.45 um sg13_hv_nmos over 0 to 3.3 V
* Sets the top load of the ed_hv tables (one ed_hv_hdrsw_8 gate). Run with
* the kit's .spiceinit beside it and PDK=ihp-sg13g2, which put the model
* folder on the source path: ngspice -b hdrsw_gate_charge.sp
.lib cornerMOShv.lib mos_tt
.temp 25
x1 d g s 0 sg13_hv_nmos w=8u l=0.45u
vd d 0 0
vs s 0 0
vg g 0 pwl(0 0 1n 0 2n 3.3)
.control
tran 1p 3n
meas tran charge integ i(vg) from=0.5n to=3n
let vin_low = -charge/3.3
echo "gate_capacitance_vin_0 = $&vin_low"
alter vd dc = 1.2
alter vs dc = 1.19
tran 1p 3n
meas tran charge integ i(vg) from=0.5n to=3n
let vin_high = -charge/3.3
echo "gate_capacitance_vin_1p2 = $&vin_high"
quit
.endc
.end
