* Bias mirror of the fifth-order section
.subckt bias5 ibias ib1 ib2 ib3 ib4 ib5 vss

* Op-amp bias outputs
* The gate is the bias cell's reference diode (8u/4u at 10 uA). 6.4 um of the diode's 8 um
* gives 0.80 of its current, inside 0.75 (noise and Q) to 0.89 (power) of the third-order
* section's bias; the same length keeps the ratio over corners.
xout1 ib1 ibias vss vss sg13_lv_nmos w=6.4u l=4u $ 8 uA, 0.80 of the diode
xout2 ib2 ibias vss vss sg13_lv_nmos w=6.4u l=4u $ 8 uA, 0.80 of the diode
xout3 ib3 ibias vss vss sg13_lv_nmos w=6.4u l=4u $ 8 uA, 0.80 of the diode
xout4 ib4 ibias vss vss sg13_lv_nmos w=6.4u l=4u $ 8 uA, 0.80 of the diode
xout5 ib5 ibias vss vss sg13_lv_nmos w=6.4u l=4u $ 8 uA, 0.80 of the diode

.ends bias5
