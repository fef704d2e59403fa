* Filter bench fixture
.include ../../spice/lpf_top.spice
.include sources.inc

* chip
xdut inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd 0 lpf_top

.include load.inc
