* xor3_pmos_match -- PMOS width whose three-device stack matches the NMOS stack
* Three 0.30/0.45 um sg13_hv_nmos and three W/0.45 um sg13_hv_pmos in series,
* every gate on, VDD across each stack. Run from the project's root with
* the kit's .spiceinit copied there and PDK=ihp-sg13g2:
* ngspice -b benches/probes/xor3_pmos_match.sp
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3 wp=1.1u

* NMOS stack from vdd to 0
vnd nd 0 {vdd}
xn1 nd nd n1 0 sg13_hv_nmos w=0.3u l=0.45u
xn2 n1 nd n2 0 sg13_hv_nmos w=0.3u l=0.45u
xn3 n2 nd 0  0 sg13_hv_nmos w=0.3u l=0.45u

* PMOS stack from vdd to 0
vpd pd 0 {vdd}
xp1 0  0 p1 pd sg13_hv_pmos w={wp} l=0.45u
xp2 p1 0 p2 pd sg13_hv_pmos w={wp} l=0.45u
xp3 p2 0 pd pd sg13_hv_pmos w={wp} l=0.45u

.control
foreach supply 3.3 0.4 0.2
  alterparam vdd=$supply
  foreach width 0.3u 1.0u 1.1u 1.2u
    alterparam wp=$width
    reset
    op
    let ratio = i(vpd)/i(vnd)
    echo "vdd = $supply wp = $width ratio = $&ratio"
  end
end
quit
.endc
.end
