* Self-tuned filter top level
.include lpf3.spice
.include tuner.spice

.subckt lpf_top inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd vss
* bias currents and common mode
xbias ibias ib1 ib2 ib3 ib4 vdd vss bias
xvcm vcm vdd vss vcm_divider

* tuning loop, held code to the banks
xtuner vref clk rst_n start code0 code1 code2 code3 done ib4 vdd vss tuner

* filter section
xlpf inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd vss lpf3
.ends lpf_top
