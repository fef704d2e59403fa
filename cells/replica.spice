* Tuning replica integrator
.subckt replica vref vc sense vth t0 t1 t2 t3 dis integrate vdd vss

* Designed capacitance
* C_design(n) = (K + n) C_unit with K = 23.57, where C_unit is one 11.27 um cap_cmim and n
* the code; the replica_capacitance bench holds the same K. K is the charge reading of this
* replica at tt before it was drawn (21 units, a 7.28 um trim and a 20 fF wire estimate on vc):
* 23.60, 23.57 and 23.55 units at codes 0, 7 and 15, the design with which the search returns
* code 7 at tt. The plan sets the fixed part at C0 - dC/2 = 23.73 - 0.5 = 23.23 of
* bank_c13's units on the integrator's RC. The charge reading counts the resistor string's
* 0.57 unit in full, while a window that charges through the string sees about half of it,
* which is most of the 0.34 unit between the two. The comparator's input was 1.46 units of K;
* the sample switch now keeps it off vc until the window ends, and the fixed part below
* carries those units instead, so that the search returns the same codes.

* Integrate switch at the vref end
* PMOS with 0.8 V of Vgs: 10u/0.13u, estimated near 300 ohm (0.5% of R_int), is absorbed in K
* The inverter keeps the PMOS gate low while integrate is high. It is drawn as two
* transistors of the kit's sg13g2_inv_1 sizes rather than the standard cell, whose own
* rails, taps and labels would enter the replica's flat LVS.
xinverterp integraten integrate vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ sg13g2_inv_1's PMOS
xinvertern integraten integrate vss vss sg13_lv_nmos w=0.74u l=0.13u $ sg13g2_inv_1's NMOS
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

* Comparator input switches
* sense goes to the comparator's non-inverting input. The hold switch keeps it at vth through
* discharge and integration, and the sample switch joins it to vc only while integrate and
* dis are both low. Sharing charge between vc and an input held at exactly vth keeps the sign
* of vc - vth, so the decision stands while the comparator's input leaves the integrating
* capacitance. The latch fires 20.8 ns after integrate falls.
* Sample gate, a NOR of integrate and dis
* dis falls as integrate rises, one clock edge for both, so a fast NOR would pulse sample
* high at the window's start and join the comparator's input, at vth, to the cleared node.
* Its long PMOS pair rises in about 2 ns, which swallows that pulse and still closes the
* sample switch well before the latch.
xsamplegatep1 sample_series integrate vdd vdd sg13_lv_pmos w=1.12u l=1u $ slow rise against the edge race
xsamplegatep2 sample dis sample_series vdd sg13_lv_pmos w=1.12u l=1u $ slow rise against the edge race
xsamplegaten1 sample integrate vss vss sg13_lv_nmos w=0.74u l=0.13u $ sg13g2_nor2_1's NMOS
xsamplegaten2 sample dis vss vss sg13_lv_nmos w=0.74u l=0.13u $ sg13g2_nor2_1's NMOS
* Hold gate, the sample gate inverted
xholdgatep hold sample vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ sg13g2_inv_1's PMOS
xholdgaten hold sample vss vss sg13_lv_nmos w=0.74u l=0.13u $ sg13g2_inv_1's NMOS
* Sample switch, a transmission gate with vc on its shared middle drains
* 6u NMOS: near 10 kohm at ss, -40 C, 1.08 V with vc at 0.5 V, so 280 fF settles to 0.1% in 10 ns
xsamplen vc sample sense vss sg13_lv_nmos w=6u l=0.13u ng=2
* 8u PMOS, though nearly off at ss cold, takes back most of the NMOS channel charge: net
* injection within 0.3 mV of vc at every corner, against 2.9 mV for 1% of cutoff
xsamplep vc hold sense vdd sg13_lv_pmos w=8u l=0.13u ng=2
* Hold switch
* 1u NMOS: 60 kohm at ss cold, 17 ns on 280 fF against 375 ns of discharge and integration
xholdswitch vth hold sense vss sg13_lv_nmos w=1u l=0.13u

* Fixed capacitor
* 21 units and a trim make K less the resistor string and the drawn node's plates, wires
* and junctions, which the extracted layout carries.
* Every unit has its bottom plate (MINUS, Metal5) on vc, as the shared MIM array joins them,
* and its top plate on vss or on its bit's switch node.
xfixed1 vss vc cap_cmim w=11.27u l=11.27u
xfixed2 vss vc cap_cmim w=11.27u l=11.27u
xfixed3 vss vc cap_cmim w=11.27u l=11.27u
xfixed4 vss vc cap_cmim w=11.27u l=11.27u
xfixed5 vss vc cap_cmim w=11.27u l=11.27u
xfixed6 vss vc cap_cmim w=11.27u l=11.27u
xfixed7 vss vc cap_cmim w=11.27u l=11.27u
xfixed8 vss vc cap_cmim w=11.27u l=11.27u
xfixed9 vss vc cap_cmim w=11.27u l=11.27u
xfixed10 vss vc cap_cmim w=11.27u l=11.27u
xfixed11 vss vc cap_cmim w=11.27u l=11.27u
xfixed12 vss vc cap_cmim w=11.27u l=11.27u
xfixed13 vss vc cap_cmim w=11.27u l=11.27u
xfixed14 vss vc cap_cmim w=11.27u l=11.27u
xfixed15 vss vc cap_cmim w=11.27u l=11.27u
xfixed16 vss vc cap_cmim w=11.27u l=11.27u
xfixed17 vss vc cap_cmim w=11.27u l=11.27u
xfixed18 vss vc cap_cmim w=11.27u l=11.27u
xfixed19 vss vc cap_cmim w=11.27u l=11.27u
xfixed20 vss vc cap_cmim w=11.27u l=11.27u
xfixed21 vss vc cap_cmim w=11.27u l=11.27u
xtrim vss vc cap_cmim w=7.58u l=7.58u $ 87.4 fF: the extracted replica read 23.61 units at code 7 at tt with a 7.89 um trim
* The trim's slot keeps bank_c13's columns and rows, so every bit takes the slots of the
* filter's bits.

* Bit 0, 1 unit
xbit0_1 bottom0 vc cap_cmim w=11.27u l=11.27u
* 0.83u a unit cell: Ron.C near 0.15 ns in every bit, 0.8 fF of junction when off
xswitch0 bottom0 t0 vss vss sg13_lv_nmos w=0.83u l=0.13u ng=1

* Bit 1, 2 units
xbit1_1 bottom1 vc cap_cmim w=11.27u l=11.27u
xbit1_2 bottom1 vc cap_cmim w=11.27u l=11.27u
* One 0.83u finger a unit cell, as in bit 0
xswitch1 bottom1 t1 vss vss sg13_lv_nmos w=1.66u l=0.13u ng=2

* Bit 2, 4 units
xbit2_1 bottom2 vc cap_cmim w=11.27u l=11.27u
xbit2_2 bottom2 vc cap_cmim w=11.27u l=11.27u
xbit2_3 bottom2 vc cap_cmim w=11.27u l=11.27u
xbit2_4 bottom2 vc cap_cmim w=11.27u l=11.27u
* One 0.83u finger a unit cell, as in bit 0
xswitch2 bottom2 t2 vss vss sg13_lv_nmos w=3.32u l=0.13u ng=4

* Bit 3, 8 units
xbit3_1 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_2 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_3 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_4 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_5 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_6 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_7 bottom3 vc cap_cmim w=11.27u l=11.27u
xbit3_8 bottom3 vc cap_cmim w=11.27u l=11.27u
* While bit 3 is off, its bus and switch node put about 60 fF to vss in series with it on vc,
* so the bit added 7.69 units. The trim makes up the rest.
xbit3trim bottom3 vc cap_cmim w=6.5u l=6.5u $ 65 fF, set at tt from codes 7 and 15
* One 0.83u finger a unit cell, as in bit 0
xswitch3 bottom3 t3 vss vss sg13_lv_nmos w=6.64u l=0.13u ng=8

.ends replica
