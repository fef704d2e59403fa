* Coupling capacitor bank of C2
.subckt bank_c2 top bottom b0 b1 b2 b3 vss

* Plate order
* Every cap_cmim has its bottom plate (MINUS) at the op-amp output, which drives its
* substrate capacitance, and its top plate toward the virtual ground and the switch.

* Fixed part
xfixed1 bottom top cap_cmim w=3.835u l=3.835u $ unit of 22.7 fF, 3.25% of C2 = 0.697 pF at code 7, pre-distorted by 0.43% like every filter bank
xfixed2 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 2 of 23
xfixed3 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 3 of 23
xfixed4 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 4 of 23
xfixed5 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 5 of 23
xfixed6 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 6 of 23
xfixed7 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 7 of 23
xfixed8 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 8 of 23
xfixed9 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 9 of 23
xfixed10 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 10 of 23
xfixed11 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 11 of 23
xfixed12 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 12 of 23
xfixed13 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 13 of 23
xfixed14 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 14 of 23
xfixed15 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 15 of 23
xfixed16 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 16 of 23
xfixed17 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 17 of 23
xfixed18 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 18 of 23
xfixed19 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 19 of 23
xfixed20 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 20 of 23
xfixed21 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 21 of 23
xfixed22 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 22 of 23
xfixed23 bottom top cap_cmim w=3.835u l=3.835u $ fixed unit 23 of 23
xtrim bottom top cap_cmim w=3.305u l=3.305u $ 16.9 fF, completes C0 = 0.538 pF, 0.772 of code 7

* Switched bits
* Each bit has a keeper, a weak PMOS on while its switch is off, so that an off bit's
* node rests at the virtual-ground level. Without it the node is held only by junction
* and subthreshold leakage, and the operating point of the filter fails to converge.
* The keeper's 2.8 Mohm (ff, -40 C, virtual ground at 0.43 V) is far above the bit's
* reactance at 4 MHz. At ss, -40 C with the virtual ground at 0.27 V it reaches 17 Gohm,
* where ngspice reaches the operating point only through its transient operating point.

* Bit 0
xgate0 b0 gate0 vss rppd w=0.5u l=5u $ about 2.6 kohm, gives this bank its own gate net and softens the edge on the virtual ground
xbit0_1 node0 top cap_cmim w=3.835u l=3.835u $ unit 1 of 1
xswitch0 node0 gate0 bottom vss sg13_lv_nmos w=1.04u l=0.5u ng=1 $ 1.04 um for each unit capacitor, Ron*C 0.13 ns at ss -40 C; l=0.5u gives the least Ron*w
xkeeper0 node0 gate0 bottom bottom sg13_lv_pmos w=0.15u l=10u $ narrowest and long, 2.8 Mohm or more when on

* Bit 1
xgate1 b1 gate1 vss rppd w=0.5u l=5u $ about 2.6 kohm, gives this bank its own gate net and softens the edge on the virtual ground
xbit1_1 node1 top cap_cmim w=3.835u l=3.835u $ unit 1 of 2
xbit1_2 node1 top cap_cmim w=3.835u l=3.835u $ unit 2 of 2
xswitch1 node1 gate1 bottom vss sg13_lv_nmos w=2.08u l=0.5u ng=1 $ 1.04 um for each unit capacitor, Ron*C 0.13 ns at ss -40 C; l=0.5u gives the least Ron*w
xkeeper1 node1 gate1 bottom bottom sg13_lv_pmos w=0.15u l=10u $ narrowest and long, 2.8 Mohm or more when on

* Bit 2
xgate2 b2 gate2 vss rppd w=0.5u l=5u $ about 2.6 kohm, gives this bank its own gate net and softens the edge on the virtual ground
xbit2_1 node2 top cap_cmim w=3.835u l=3.835u $ unit 1 of 4
xbit2_2 node2 top cap_cmim w=3.835u l=3.835u $ unit 2 of 4
xbit2_3 node2 top cap_cmim w=3.835u l=3.835u $ unit 3 of 4
xbit2_4 node2 top cap_cmim w=3.835u l=3.835u $ unit 4 of 4
xswitch2 node2 gate2 bottom vss sg13_lv_nmos w=4.16u l=0.5u ng=1 $ 1.04 um for each unit capacitor, Ron*C 0.13 ns at ss -40 C; l=0.5u gives the least Ron*w
xkeeper2 node2 gate2 bottom bottom sg13_lv_pmos w=0.15u l=10u $ narrowest and long, 2.8 Mohm or more when on

* Bit 3
xgate3 b3 gate3 vss rppd w=0.5u l=5u $ about 2.6 kohm, gives this bank its own gate net and softens the edge on the virtual ground
xbit3_1 node3 top cap_cmim w=3.835u l=3.835u $ unit 1 of 8
xbit3_2 node3 top cap_cmim w=3.835u l=3.835u $ unit 2 of 8
xbit3_3 node3 top cap_cmim w=3.835u l=3.835u $ unit 3 of 8
xbit3_4 node3 top cap_cmim w=3.835u l=3.835u $ unit 4 of 8
xbit3_5 node3 top cap_cmim w=3.835u l=3.835u $ unit 5 of 8
xbit3_6 node3 top cap_cmim w=3.835u l=3.835u $ unit 6 of 8
xbit3_7 node3 top cap_cmim w=3.835u l=3.835u $ unit 7 of 8
xbit3_8 node3 top cap_cmim w=3.835u l=3.835u $ unit 8 of 8
xswitch3 node3 gate3 bottom vss sg13_lv_nmos w=8.32u l=0.5u ng=2 $ 1.04 um for each unit capacitor, Ron*C 0.13 ns at ss -40 C; l=0.5u gives the least Ron*w
xkeeper3 node3 gate3 bottom bottom sg13_lv_pmos w=0.15u l=10u $ narrowest and long, 2.8 Mohm or more when on

.ends bank_c2
