* Bias current mirror
.subckt bias ibias ib1 ib2 ib3 ib4 vdd vss

* Reference diode
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=4u $ 10 uA at about 0.17 V overdrive, long for matching and output resistance

* Op-amp bias outputs
xout1 ib1 ibias vss vss sg13_lv_nmos w=8u l=4u $ same as the diode, 1:1 for 10 uA
xout2 ib2 ibias vss vss sg13_lv_nmos w=8u l=4u $ same as the diode, 1:1 for 10 uA
xout3 ib3 ibias vss vss sg13_lv_nmos w=8u l=4u $ same as the diode, 1:1 for 10 uA

* Comparator bias output
xout4 ib4 ibias vss vss sg13_lv_nmos w=8u l=4u $ same as the diode, 1:1 for 10 uA

.ends bias
