* Third-order elliptic leapfrog section
*
* State equations of the doubly terminated ladder, with R = 9.6 kohm, V2 = R*I2 and s scaled
* to the 4 MHz cutoff (CMMB elliptic filter paper, Section 2):
*   (C1 + C2) s V1 = (2 Vin - V1 - V2)/R + C2 s V3
*   L2/R^2    s V2 = (V1 - V3)/R
*   (C3 + C2) s V3 = (V2 - V3)/R + C2 s V1
* Each inverting integrator gives U = -(sum of X/R + s C2 W)/(s C), with X wired straight
* (X+ to inn, X- to inp) or crossed for -X. With U1 = -V1, U2 = V2 and U3 = V3:
*   integrator 1: Vin through R/2 straight, U1 straight (damping), U2 crossed, C2 from U3 straight
*   integrator 2: U1 straight, U3 straight
*   integrator 3: U2 crossed, U3 straight (damping), C2 from U1 straight
* The R/2 input makes the DC gain V3/Vin = 1 in place of the ladder's 1/2.
*
* Every bank is 1.9% larger than the replica's copy. With the loop choosing code 7 the
* undistorted filter sat about 2% above 4 MHz at tt, from the op-amps' gain at 4 MHz, the
* parasitics and the replica's own offsets.
.subckt lpf3 inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd vss

* Op-amps
xopamp1 inp1 inn1 amp1p amp1n vcm sense1 cmfb1 ib1 vdd vss opamp
xopamp2 inp2 inn2 amp2p amp2n vcm sense2 cmfb2 ib2 vdd vss opamp
xopamp3 inp3 inn3 amp3p amp3n vcm sense3 cmfb3 ib3 vdd vss opamp

* Loop gain of integrator 2
* Its only feedback is the L2 bank, so its loop gain reaches the op-amp's full bandwidth and
* kept 19.6 degrees at ff, -40 C, 1.32 V with slow passives. Two 0.84 pF capacitors across its
* virtual grounds, one each way round for equal plate parasitics, take the feedback factor
* down to that of integrators 1 and 3, which their C2 banks load.
xbeta2a inp2 inn2 cap_cmim w=23.545u l=23.545u $ 0.84 pF
xbeta2b inn2 inp2 cap_cmim w=23.545u l=23.545u $ 0.84 pF

* Loop-break points
* Zero-valued sources at each op-amp output, from the network side to the op-amp side,
* where the stability bench injects its test voltage and current. They carry no function.
vloop1p out1p amp1p dc 0
vloop1n out1n amp1n dc 0
iloop1p vss out1p dc 0
iloop1n vss out1n dc 0
vloop2p out2p amp2p dc 0
vloop2n out2n amp2n dc 0
iloop2p vss out2p dc 0
iloop2n vss out2n dc 0
vloop3p outp amp3p dc 0
vloop3n outn amp3n dc 0
iloop3p vss outp dc 0
iloop3n vss outn dc 0

* Common-mode loop-break points
* Zero-valued sources between each op-amp's sensing node and its CMFB amplifier's gate,
* where the stability bench injects its test voltage and current.
vcmloop1 cmfb1 sense1 dc 0
icmloop1 vss cmfb1 dc 0
vcmloop2 cmfb2 sense2 dc 0
icmloop2 vss cmfb2 dc 0
vcmloop3 cmfb3 sense3 dc 0
icmloop3 vss cmfb3 dc 0

* Integrator 1, input through R/2
xinput1p inp inn1 vss unit_res $ two units in parallel make R/2 for 0 dB
xinput2p inp inn1 vss unit_res $ two units in parallel make R/2 for 0 dB
xinput1n inn inp1 vss unit_res $ two units in parallel make R/2 for 0 dB
xinput2n inn inp1 vss unit_res $ two units in parallel make R/2 for 0 dB

* Integrator 1, source termination
xdamp1p out1p inn1 vss unit_res $ R, source termination of the ladder
xdamp1n out1n inp1 vss unit_res $ R, source termination of the ladder

* Integrator 1, feedback from integrator 2, crossed
xfeed21p out2p inp1 vss unit_res $ R, -V2 into node 1
xfeed21n out2n inn1 vss unit_res $ R, -V2 into node 1

* Integrator 1, capacitor C1 + C2
xbank1p out1p inn1 code0 code1 code2 code3 vss bank_c13
xbank1n out1n inp1 code0 code1 code2 code3 vss bank_c13

* Integrator 1, coupling C2 from integrator 3
xcouple31p outp inn1 code0 code1 code2 code3 vss bank_c2
xcouple31n outn inp1 code0 code1 code2 code3 vss bank_c2

* Integrator 2, inputs from integrators 1 and 3
xfeed12p out1p inn2 vss unit_res $ R, V1 into the inductor current
xfeed12n out1n inp2 vss unit_res $ R, V1 into the inductor current
xfeed32p outp inn2 vss unit_res $ R, -V3 into the inductor current
xfeed32n outn inp2 vss unit_res $ R, -V3 into the inductor current

* Integrator 2, capacitor L2
xbank2p out2p inn2 code0 code1 code2 code3 vss bank_l2
xbank2n out2n inp2 code0 code1 code2 code3 vss bank_l2

* Integrator 3, feedback from integrator 2, crossed
xfeed23p out2p inp3 vss unit_res $ R, V2 into node 3
xfeed23n out2n inn3 vss unit_res $ R, V2 into node 3

* Integrator 3, load termination
xdamp3p outp inn3 vss unit_res $ R, load termination of the ladder
xdamp3n outn inp3 vss unit_res $ R, load termination of the ladder

* Integrator 3, capacitor C3 + C2
xbank3p outp inn3 code0 code1 code2 code3 vss bank_c13
xbank3n outn inp3 code0 code1 code2 code3 vss bank_c13

* Integrator 3, coupling C2 from integrator 1
xcouple13p out1p inn3 code0 code1 code2 code3 vss bank_c2
xcouple13n out1n inp3 code0 code1 code2 code3 vss bank_c2

* Wire estimates, virtual grounds
cwire_inp1 inp1 vss 15f
cwire_inn1 inn1 vss 15f
cwire_inp2 inp2 vss 15f
cwire_inn2 inn2 vss 15f
cwire_inp3 inp3 vss 15f
cwire_inn3 inn3 vss 15f

* The op-amps' own wiring and the banks' plate lines come with their extracted layouts.

* Wire estimates, code lines to ten banks
cwire_code0 code0 vss 100f
cwire_code1 code1 vss 100f
cwire_code2 code2 vss 100f
cwire_code3 code3 vss 100f

* Wire estimates, bias and vcm
cwire_ib1 ib1 vss 20f
cwire_ib2 ib2 vss 20f
cwire_ib3 ib3 vss 20f
cwire_vcm vcm vss 30f

.ends lpf3
