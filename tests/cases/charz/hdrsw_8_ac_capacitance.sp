* hdrsw_8_ac_capacitance -- pin capacitance of ed_hv_hdrsw_8 by AC analysis
* The small-signal capacitance at 1 MHz is printed at 166 biases from 0 to
* 3.3 V (typ_3p30V_25C) for each case below; its integral over the swing,
* divided by the swing, is the charge over swing of a settled edge.
*   en    EN swept, VIN and VVDD at 0
*   vin   VIN swept, EN low, VVDD at 0 (switch open)
*   vvdd  VVDD swept, EN low, VIN at 0 (switch open)
*   shut  VIN swept, EN at 3.3 V, VVDD left undriven (switch closed)
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
vvdd vdd 0 3.3
vvss vss 0 0

* EN
xen  a_en 0 0 vdd vss ed_hv_hdrsw_8
va_en a_en 0 dc 0 ac 1

* VIN, open
xvin 0 a_vin 0 vdd vss ed_hv_hdrsw_8
va_vin a_vin 0 dc 0 ac 1

* VVDD, open
xvvd 0 0 a_vvdd vdd vss ed_hv_hdrsw_8
va_vvdd a_vvdd 0 dc 0 ac 1

* VIN, closed onto an undriven VVDD
xsht vdd a_shut vvdd_shut vdd vss ed_hv_hdrsw_8
va_shut a_shut 0 dc 0 ac 1

.control
let step = 0
while step <= 165
  let bias = step*0.02
  alter va_en dc = $&bias
  alter va_vin dc = $&bias
  alter va_vvdd dc = $&bias
  alter va_shut dc = $&bias
  ac lin 1 1e6 1e6
  let c_en = -imag(i(va_en))/(2*pi*1e6)
  let c_vin = -imag(i(va_vin))/(2*pi*1e6)
  let c_vvdd = -imag(i(va_vvdd))/(2*pi*1e6)
  let c_shut = -imag(i(va_shut))/(2*pi*1e6)
  echo "EDRIS en_$&step $&c_en"
  echo "EDRIS vin_$&step $&c_vin"
  echo "EDRIS vvdd_$&step $&c_vvdd"
  echo "EDRIS shut_$&step $&c_shut"
  let step = step + 1
end
quit
.endc
.end
