* Filter bench fixture
.include ../../spice/lpf_top.spice
.include sources.inc

* chip
xdut inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd 0 lpf_top

* replica node at power-up
* The search logic's outputs read 0 at the operating point, so dis is low there and the
* replica node and the comparator's input, joined by the sample switch, hold no charge
* that any element sets. Start them cleared, as the first discharge leaves them.
.ic v(xdut.xtuner.vc)=0

.include load.inc
