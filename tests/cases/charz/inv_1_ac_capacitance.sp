* inv_1_ac_capacitance -- input capacitance of ed_hv_inv_1 by AC analysis
* The small-signal capacitance at 1 MHz is printed at 331 input biases from
* 0 to 3.3 V (typ_3p30V_25C); its integral over the swing, divided by the
* swing, is the charge over swing of a settled edge.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut a y vdd vss ed_hv_inv_1
vvdd vdd 0 3.3
vvss vss 0 0
va a 0 dc 0 ac 1
cy y 0 0.001p
.control
let step = 0
while step <= 330
  let bias = step*0.01
  alter va dc = $&bias
  ac lin 1 1e6 1e6
  let c = -imag(i(va))/(2*pi*1e6)
  echo "EDRIS c_$&step $&c"
  let step = step + 1
end
quit
.endc
.end
