* Tuning threshold divider
.subckt threshold vref vth vss
* Divide vref by 5/8 with unit resistors, so that the window ends at t/RC = -ln(3/8) = 0.981
* Upper leg, three units
xtop1 vref top1 vss unit_res
xtop2 top1 top2 vss unit_res
xtop3 top2 vth vss unit_res
* Lower leg, five units
xbottom1 vth bottom1 vss unit_res
xbottom2 bottom1 bottom2 vss unit_res
xbottom3 bottom2 bottom3 vss unit_res
xbottom4 bottom3 bottom4 vss unit_res
xbottom5 bottom4 vss vss unit_res
* Decoupling, four 12.35 um cells
* The latch kicks the comparator's inputs in common mode; without this the 18 kohm
* divider moves and the comparator shows near 1 mV of systematic offset
xhold1 vth vss cap_cmim w=12.35u l=12.35u
xhold2 vth vss cap_cmim w=12.35u l=12.35u
xhold3 vth vss cap_cmim w=12.35u l=12.35u
xhold4 vth vss cap_cmim w=12.35u l=12.35u
* Wire estimate to the comparator
cwire vth vss 10f
.ends threshold
