* Eighth-order channel filter top level
.include lpf3.spice
.include lpf5.spice
.include tuner.spice

.subckt lpf8_top inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd vss
* bias currents and common mode
xbias ibias ib1 ib2 ib3 ib4 vdd vss bias
xbias5 ibias ib5_1 ib5_2 ib5_3 ib5_4 ib5_5 vss bias5
xvcm vcm vdd vss vcm_divider

* tuning loop, held code to the banks of both sections
xtuner vref clk rst_n start code0 code1 code2 code3 done ib4 vdd vss tuner

* third-order section, then the fifth-order section
* The fifth-order section's R/2 input loads midp and midn; the port load sits on outp and outn.
xlpf inp inn midp midn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd vss lpf3
xlpf5 midp midn outp outn vcm ib5_1 ib5_2 ib5_3 ib5_4 ib5_5 code0 code1 code2 code3 vdd vss lpf5
.ends lpf8_top
