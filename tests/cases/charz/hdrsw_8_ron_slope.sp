* hdrsw_8_ron_slope -- on-resistance of ed_hv_hdrsw_8 from a DC sweep
* EN at 3.3 V and VIN at 0.4 V (typ_3p30V_25C); VVDD is swept from 0.4 V
* down to 0.38 V in 1 mV steps, and the current into VIN is printed at each
* step. The reciprocal of the slope of that current against VIN - VVDD is
* the on-resistance, found apart from benches/hdrsw.sp.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
vvdd vdd 0 3.3
vvss vss 0 0
xdut en vin vvdd_sw vdd vss ed_hv_hdrsw_8
ven  en 0 3.3
vin  vin 0 0.4
vsw  vvdd_sw 0 0.4
.option reltol=1e-6 abstol=1e-15
.control
dc vsw 0.38 0.4 0.001
let step = 0
while step <= 20
  let current = -i(vin)[step]
  let across = v(vin)[step] - v(vvdd_sw)[step]
  echo "EDRIS i_$&step $&current"
  echo "EDRIS v_$&step $&across"
  let step = step + 1
end
quit
.endc
.end
