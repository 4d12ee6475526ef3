* window -- ramp whose crossing lies just inside or past the stop time
vin in 0 pwl(0 0 1n 1)
rin in 0 1k
.control
tran 10p {stop}
meas tran cross when v(in)=0.5 rise=1
echo "EDRIS cross $&cross"
quit
.endc
.end
