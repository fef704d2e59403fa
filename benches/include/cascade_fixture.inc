* Cascade bench fixture
.include ../../spice/lpf8_top.spice
.include sources.inc

* chip, third-order section into the fifth-order section
xdut inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd 0 lpf8_top

.include load.inc
