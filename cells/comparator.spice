* Clocked tuning comparator
.subckt comparator inp inn latch outp ib vdd vss

* Bias mirror from the ib sink
* 8u/2u keeps the tail in saturation with 0.13 V of Vds at 1.08 V
xbias ib ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xtail tail ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* Preamplifier input pair
* 32u/1u: 32 um2 a side gives 0.55 mV of pair offset from 2.2 mV.um, near weak inversion at 5 uA
xinp dp inp tail vdd sg13_lv_pmos w=32u l=1u ng=4
xinn dn inn tail vdd sg13_lv_pmos w=32u l=1u ng=4
* Preamplifier loads
* rppd 1u/290u is 75 kohm: gain near 7 and 0.37 V of output common mode
xloadp dp vss vss rppd w=1u l=290u
xloadn dn vss vss rppd w=1u l=290u

* Latch clock
* Invert latch so that the latch evaluates while it is high
xclockn latchn latch vss vss sg13_lv_nmos w=0.5u l=0.13u
xclockp latchn latch vdd vdd sg13_lv_pmos w=1u l=0.13u

* Regenerative latch, PMOS input for the low preamplifier output
* 4u/0.5u pair: 2.2 mV of latch offset, 0.3 mV at the input after the preamplifier
xswitch sum latchn vdd vdd sg13_lv_pmos w=4u l=0.13u
xlatchp xa dp sum vdd sg13_lv_pmos w=4u l=0.5u
xlatchn xb dn sum vdd sg13_lv_pmos w=4u l=0.5u
xcrossp1 outa outb xa vdd sg13_lv_pmos w=2u l=0.13u
xcrossp2 outb outa xb vdd sg13_lv_pmos w=2u l=0.13u
xcrossn1 outa outb vss vss sg13_lv_nmos w=1u l=0.13u
xcrossn2 outb outa vss vss sg13_lv_nmos w=1u l=0.13u
* Reset every internal node low while latch is low
xreseta outa latchn vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetb outb latchn vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetxa xa latchn vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetxb xb latchn vss vss sg13_lv_nmos w=0.5u l=0.13u

* Decision hold, NOR set-reset latch
* outa sets and outb resets; both are low between decisions, so the decision holds
xsetp1 holdsum outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetp2 hold holdn holdsum vdd sg13_lv_pmos w=1u l=0.13u
xsetn1 hold outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsetn2 hold holdn vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetp1 holdnsum outa vdd vdd sg13_lv_pmos w=1u l=0.13u
xresetp2 holdn hold holdnsum vdd sg13_lv_pmos w=1u l=0.13u
xresetn1 holdn outa vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetn2 holdn hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* Output inverter, rail to rail
* The latch holds holdn low after a high decision, so one inversion gives outp
xoutn outp holdn vss vss sg13_lv_nmos w=1u l=0.13u
xoutp outp holdn vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator
