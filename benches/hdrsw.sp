* hdrsw -- on-resistance, off current and supply reach of ed_hv_hdrsw_8

* VIN of the switched supply; signoff sets vdd (VAON) at each corner
.param vin=0.4
.param drop=0.01

* closed header, EN at VAON, 10 mV across it
xon  en_on vin_on vvdd_on vdd 0 ed_hv_hdrsw_8
ven  en_on   0 {vdd}
vvin vin_on  0 {vin}
vvvd vvdd_on 0 {vin-drop}

* open header, EN low, VVDD at 0
xoff 0 vin_off 0 vdd 0 ed_hv_hdrsw_8
vvof vin_off 0 {vin}

* closed header swept in VIN, VVDD following 10 mV below
xrch en_on vin_rch vvdd_rch vdd 0 ed_hv_hdrsw_8
vrch vin_rch  0 0.2
erch vvdd_rch drop_rch vin_rch 0 1
vdrp drop_rch 0 {-drop}

vvdd vdd 0 {vdd}

.control
op
let ron  = (v(vin_on) - v(vvdd_on)) / (-i(vvin))
let ioff = -i(vvof) * 1e12
echo "ron = $&ron"
echo "ioff = $&ioff"

* highest VIN at which the closed header stays at or below 1 kohm
dc vrch 0.2 3.0 0.005
let rch = (v(vin_rch) - v(vvdd_rch)) / (-i(vrch))
meas dc vin_max when rch=1000 cross=1
echo "vin_max = $&vin_max"
quit
.endc
.end
