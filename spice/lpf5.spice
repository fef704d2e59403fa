* Fifth-order elliptic leapfrog section
*
* State equations of the doubly terminated ladder (shunt C1, L2 || C2, shunt C3, L4 || C4,
* shunt C5), with R = 9.6 kohm, V2 = R*I2, V4 = R*I4 and s scaled to the 4.2 MHz ripple edge
* (CMMB elliptic filter paper, Section 2):
*   (C1 + C2)      s V1 = (2 Vin - V1 - V2)/R + C2 s V3
*   L2/R^2         s V2 = (V1 - V3)/R
*   (C2 + C3 + C4) s V3 = (V2 - V4)/R + C2 s V1 + C4 s V5
*   L4/R^2         s V4 = (V3 - V5)/R
*   (C4 + C5)      s V5 = (V4 - V5)/R + C4 s V3
* Each inverting integrator gives U = -(sum of X/R + s C W)/(s C), with X wired straight
* (X+ to inn, X- to inp) or crossed for -X. With U1 = -V1, U2 = V2, U3 = V3, U4 = V4 and
* U5 = V5:
*   integrator 1: Vin through R/2 straight, U1 straight (damping), U2 crossed, C2 from U3 straight
*   integrator 2: U1 straight, U3 straight
*   integrator 3: U2 crossed, U4 straight, C2 from U1 straight, C4 from U5 crossed
*   integrator 4: U3 crossed, U5 straight
*   integrator 5: U4 crossed, U5 straight (damping), C4 from U3 crossed
* The R/2 input makes the DC gain V5/Vin = 1 in place of the ladder's 1/2. Its 9.6 kohm
* differential loads the third-order section's outputs about as the 10 kohm port does.
*
* The banks come from sizing/ladder_banks.py, fitted with the op-amp's two-pole gain at tt
* at this section's bias in every integrator, so that the main pole pair's Q of 4.03 holds
* with the op-amps' phase lag (design review C1).
.subckt lpf5 inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 code0 code1 code2 code3 vdd vss

* Op-amps
xopamp1 inp1 inn1 amp1p amp1n vcm sense1 cmfb1 ib1 vdd vss opamp
xopamp2 inp2 inn2 amp2p amp2n vcm sense2 cmfb2 ib2 vdd vss opamp
xopamp3 inp3 inn3 amp3p amp3n vcm sense3 cmfb3 ib3 vdd vss opamp
xopamp4 inp4 inn4 amp4p amp4n vcm sense4 cmfb4 ib4 vdd vss opamp
xopamp5 inp5 inn5 amp5p amp5n vcm sense5 cmfb5 ib5 vdd vss opamp

* Loop gain of integrators 2 and 4
* Their only feedback is an L bank, so their loop gain reaches the op-amp's full bandwidth,
* as lpf3's integrator 2 does. Two capacitors across each pair of virtual grounds, one each
* way round for equal plate parasitics, take the feedback factor down toward that of
* integrators 1, 3 and 5, which their coupling banks load.
xbeta2a inp2 inn2 cap_cmim w=23.545u l=23.545u $ 0.84 pF, as lpf3's integrator 2
xbeta2b inn2 inp2 cap_cmim w=23.545u l=23.545u $ 0.84 pF, as lpf3's integrator 2
xbeta4a inp4 inn4 cap_cmim w=23.545u l=23.545u $ 0.84 pF, as lpf3's integrator 2
xbeta4b inn4 inp4 cap_cmim w=23.545u l=23.545u $ 0.84 pF, as lpf3's integrator 2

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
vloop3p out3p amp3p dc 0
vloop3n out3n amp3n dc 0
iloop3p vss out3p dc 0
iloop3n vss out3n dc 0
vloop4p out4p amp4p dc 0
vloop4n out4n amp4n dc 0
iloop4p vss out4p dc 0
iloop4n vss out4n dc 0
vloop5p outp amp5p dc 0
vloop5n outn amp5n dc 0
iloop5p vss outp dc 0
iloop5n vss outn dc 0

* Common-mode loop-break points
* Zero-valued sources between each op-amp's sensing node and its CMFB amplifier's gate,
* where the stability bench injects its test voltage and current.
vcmloop1 cmfb1 sense1 dc 0
icmloop1 vss cmfb1 dc 0
vcmloop2 cmfb2 sense2 dc 0
icmloop2 vss cmfb2 dc 0
vcmloop3 cmfb3 sense3 dc 0
icmloop3 vss cmfb3 dc 0
vcmloop4 cmfb4 sense4 dc 0
icmloop4 vss cmfb4 dc 0
vcmloop5 cmfb5 sense5 dc 0
icmloop5 vss cmfb5 dc 0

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
xbank1p out1p inn1 code0 code1 code2 code3 vss bank5_c1
xbank1n out1n inp1 code0 code1 code2 code3 vss bank5_c1

* Integrator 1, coupling C2 from integrator 3
xcouple31p out3p inn1 code0 code1 code2 code3 vss bank5_c2
xcouple31n out3n inp1 code0 code1 code2 code3 vss bank5_c2

* Integrator 2, inputs from integrators 1 and 3
xfeed12p out1p inn2 vss unit_res $ R, V1 into the current of L2
xfeed12n out1n inp2 vss unit_res $ R, V1 into the current of L2
xfeed32p out3p inn2 vss unit_res $ R, -V3 into the current of L2
xfeed32n out3n inp2 vss unit_res $ R, -V3 into the current of L2

* Integrator 2, capacitor L2
xbank2p out2p inn2 code0 code1 code2 code3 vss bank5_l2
xbank2n out2n inp2 code0 code1 code2 code3 vss bank5_l2

* Integrator 3, feedback from integrator 2, crossed
xfeed23p out2p inp3 vss unit_res $ R, V2 into node 3
xfeed23n out2n inn3 vss unit_res $ R, V2 into node 3

* Integrator 3, feedback from integrator 4
xfeed43p out4p inn3 vss unit_res $ R, -V4 into node 3
xfeed43n out4n inp3 vss unit_res $ R, -V4 into node 3

* Integrator 3, capacitor C2 + C3 + C4
xbank3p out3p inn3 code0 code1 code2 code3 vss bank5_c3
xbank3n out3n inp3 code0 code1 code2 code3 vss bank5_c3

* Integrator 3, coupling C2 from integrator 1
xcouple13p out1p inn3 code0 code1 code2 code3 vss bank5_c2
xcouple13n out1n inp3 code0 code1 code2 code3 vss bank5_c2

* Integrator 3, coupling C4 from integrator 5, crossed
xcouple53p outp inp3 code0 code1 code2 code3 vss bank5_c4
xcouple53n outn inn3 code0 code1 code2 code3 vss bank5_c4

* Integrator 4, inputs from integrators 3 and 5
xfeed34p out3p inp4 vss unit_res $ R, V3 into the current of L4
xfeed34n out3n inn4 vss unit_res $ R, V3 into the current of L4
xfeed54p outp inn4 vss unit_res $ R, -V5 into the current of L4
xfeed54n outn inp4 vss unit_res $ R, -V5 into the current of L4

* Integrator 4, capacitor L4
xbank4p out4p inn4 code0 code1 code2 code3 vss bank5_l4
xbank4n out4n inp4 code0 code1 code2 code3 vss bank5_l4

* Integrator 5, feedback from integrator 4, crossed
xfeed45p out4p inp5 vss unit_res $ R, V4 into node 5
xfeed45n out4n inn5 vss unit_res $ R, V4 into node 5

* Integrator 5, load termination
xdamp5p outp inn5 vss unit_res $ R, load termination of the ladder
xdamp5n outn inp5 vss unit_res $ R, load termination of the ladder

* Integrator 5, capacitor C4 + C5
xbank5p outp inn5 code0 code1 code2 code3 vss bank5_c5
xbank5n outn inp5 code0 code1 code2 code3 vss bank5_c5

* Integrator 5, coupling C4 from integrator 3, crossed
xcouple35p out3p inp5 code0 code1 code2 code3 vss bank5_c4
xcouple35n out3n inn5 code0 code1 code2 code3 vss bank5_c4

* Wire estimates, virtual grounds
cwire_inp1 inp1 vss 15f
cwire_inn1 inn1 vss 15f
cwire_inp2 inp2 vss 15f
cwire_inn2 inn2 vss 15f
cwire_inp3 inp3 vss 15f
cwire_inn3 inn3 vss 15f
cwire_inp4 inp4 vss 15f
cwire_inn4 inn4 vss 15f
cwire_inp5 inp5 vss 15f
cwire_inn5 inn5 vss 15f

* Wire estimates, op-amp outputs across the banks
* The op-amp's own wiring comes with its extracted layout. Integrators 1, 3 and 5 reach
* banks and resistors of two neighbours, as lpf3's integrators 1 and 3 do.
cwire_out1p out1p vss 40f
cwire_out1n out1n vss 40f
cwire_out2p out2p vss 30f
cwire_out2n out2n vss 30f
cwire_out3p out3p vss 40f
cwire_out3n out3n vss 40f
cwire_out4p out4p vss 30f
cwire_out4n out4n vss 30f
cwire_outp outp vss 40f
cwire_outn outn vss 40f

* Wire estimates, code lines to fourteen banks, as lpf3's 100 fF to ten
cwire_code0 code0 vss 140f
cwire_code1 code1 vss 140f
cwire_code2 code2 vss 140f
cwire_code3 code3 vss 140f

* Wire estimates, bias and vcm
cwire_ib1 ib1 vss 20f
cwire_ib2 ib2 vss 20f
cwire_ib3 ib3 vss 20f
cwire_ib4 ib4 vss 20f
cwire_ib5 ib5 vss 20f
cwire_vcm vcm vss 30f

.ends lpf5
