* Tuning replica integrator
.subckt replica vref vc t0 t1 t2 t3 dis integrate vdd vss

* Integrate switch at the vref end
* PMOS with 0.8 V of Vgs: 10u/0.13u, estimated near 300 ohm (0.5% of R_int), is absorbed by the trim
* Kit inverter, so that the PMOS gate is low while integrate is high
xintegraten integraten integrate vdd vss sg13g2_inv_1
xintegrate vref integraten top vdd sg13_lv_pmos w=10u l=0.13u ng=4

* Integrating resistor, six units
* 57.6 kohm against about 5.90 pF puts RC at 340 ns, so t/RC = 0.981 at the end of the 333.3 ns window
xr1 top r1 vss unit_res
xr2 r1 r2 vss unit_res
xr3 r2 r3 vss unit_res
xr4 r3 r4 vss unit_res
xr5 r4 r5 vss unit_res
xr6 r5 vc vss unit_res

* Discharge switch
* 2u/0.13u clears 7.3 pF to well under 0.1 mV in the two discharge periods
xdischarge vc dis vss vss sg13_lv_nmos w=2u l=0.13u

* Fixed capacitor
* 21 units and a trim cell make C0 - dC/2 less the comparator input and the node's junctions and wires
xfixed1 vc vss cap_cmim w=11.27u l=11.27u
xfixed2 vc vss cap_cmim w=11.27u l=11.27u
xfixed3 vc vss cap_cmim w=11.27u l=11.27u
xfixed4 vc vss cap_cmim w=11.27u l=11.27u
xfixed5 vc vss cap_cmim w=11.27u l=11.27u
xfixed6 vc vss cap_cmim w=11.27u l=11.27u
xfixed7 vc vss cap_cmim w=11.27u l=11.27u
xfixed8 vc vss cap_cmim w=11.27u l=11.27u
xfixed9 vc vss cap_cmim w=11.27u l=11.27u
xfixed10 vc vss cap_cmim w=11.27u l=11.27u
xfixed11 vc vss cap_cmim w=11.27u l=11.27u
xfixed12 vc vss cap_cmim w=11.27u l=11.27u
xfixed13 vc vss cap_cmim w=11.27u l=11.27u
xfixed14 vc vss cap_cmim w=11.27u l=11.27u
xfixed15 vc vss cap_cmim w=11.27u l=11.27u
xfixed16 vc vss cap_cmim w=11.27u l=11.27u
xfixed17 vc vss cap_cmim w=11.27u l=11.27u
xfixed18 vc vss cap_cmim w=11.27u l=11.27u
xfixed19 vc vss cap_cmim w=11.27u l=11.27u
xfixed20 vc vss cap_cmim w=11.27u l=11.27u
xfixed21 vc vss cap_cmim w=11.27u l=11.27u
* 7.28u square trim, set with the replica_capacitance bench at tt so that the node sits
* 2.64% below the bank at every code, as the 8 kohm design did; the node's comparator
* input and wires do not scale with the units
xtrim vc vss cap_cmim w=7.28u l=7.28u

* Bit 0, 1 unit
xbit0_1 vc bottom0 cap_cmim w=11.27u l=11.27u
* 0.83u a unit cell: Ron.C near 0.15 ns in every bit, 0.8 fF of junction when off
xswitch0 bottom0 t0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1

* Bit 1, 2 units
xbit1_1 vc bottom1 cap_cmim w=11.27u l=11.27u
xbit1_2 vc bottom1 cap_cmim w=11.27u l=11.27u
* One 0.83u finger a unit cell, as in bit 0
xswitch1 bottom1 t1 vss vss sg13_lv_nmos w=1.66u l=0.13u ng=2

* Bit 2, 4 units
xbit2_1 vc bottom2 cap_cmim w=11.27u l=11.27u
xbit2_2 vc bottom2 cap_cmim w=11.27u l=11.27u
xbit2_3 vc bottom2 cap_cmim w=11.27u l=11.27u
xbit2_4 vc bottom2 cap_cmim w=11.27u l=11.27u
* One 0.83u finger a unit cell, as in bit 0
xswitch2 bottom2 t2 vss vss sg13_lv_nmos w=3.32u l=0.13u ng=4

* Bit 3, 8 units
xbit3_1 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_2 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_3 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_4 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_5 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_6 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_7 vc bottom3 cap_cmim w=11.27u l=11.27u
xbit3_8 vc bottom3 cap_cmim w=11.27u l=11.27u
* One 0.83u finger a unit cell, as in bit 0
xswitch3 bottom3 t3 vss vss sg13_lv_nmos w=6.64u l=0.13u ng=8

* Wire estimate on the replica node across the bank
cwire vc vss 20f
.ends replica
