* tie_power_up -- ed_hv_tie from power-up, and its supply power at DC
* VDD ramps from 0 to 3.3 V in 1 us (typ_3p30V_25C) with the outputs at
* 0.001 pF; the outputs are read 10 us later. The DC operating point is
* then solved again with gmin at 1e-15, and the power of every source
* summed, as a second source for the Liberty's leakage.
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
xdut l_hi l_lo vdd vss ed_hv_tie
vvdd vdd 0 pwl(0 0 1u 3.3)
vvss vss 0 0
cl_hi l_hi 0 0.001p
cl_lo l_lo 0 0.001p
.option method=gear reltol=1e-4 abstol=1e-15
.control
tran 1n 11u 0 10n
meas tran high find v(l_hi) at=11u
meas tran low find v(l_lo) at=11u
echo "EDRIS high $&high"
echo "EDRIS low $&low"
alter vvdd dc = 3.3
option gmin=1e-15
op
let power = -3.3*i(vvdd)
echo "EDRIS power $&power"
quit
.endc
.end
