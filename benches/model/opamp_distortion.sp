Model bench, the op-amps' distortion in the transistor filter at one corner
* The script fills in the corner's header, the configured cells, the held code and the tone.
.include @header@
.include @netlist@
.include @root@/spice/lpf3.spice
.include @root@/benches/include/solver.inc

* Supplies and bias
vsupply vdd 0 dc {vdd}
ibench vdd ibias 10u $ bench current of the ibias port
xbias ibias ib1 ib2 ib3 ib4 vdd 0 bias
xvcm vcm vdd 0 vcm_divider

* Comparator bias load
xcomparator_diode ib4 ib4 vdd vdd sg13_lv_pmos w=8u l=2u $ the tuner's comparator input as the bias mirror sees it

* Code lines at the held code
vcode0 code0 0 dc @code0@
vcode1 code1 0 dc @code1@
vcode2 code2 0 dc @code2@
vcode3 code3 0 dc @code3@

* Tones of 1 and 1.2 MHz, each of @amplitude@ V peak differential, 100 ohm a side
vcommon input_common 0 dc {0.3*vdd}
vtone1 tone1 0 dc 0 ac 1 sin(0 @amplitude@ 1meg 0 0 0)
vtone2 tone2 tone1 dc 0 sin(0 @amplitude@ 1.2meg 0 0 0)
einputp sourcep input_common tone2 0 0.5
einputn sourcen input_common tone2 0 -0.5
rsourcep sourcep inp 100 $ port impedance of the driving stage
rsourcen sourcen inn 100 $ port impedance of the driving stage

* Filter
xfilter inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd 0 lpf3

* Start the operating point at vcm
.nodeset v(vcm)={0.3*vdd} v(outp)={0.3*vdd} v(outn)={0.3*vdd}
.nodeset v(xfilter.out1p)={0.3*vdd} v(xfilter.out1n)={0.3*vdd}
.nodeset v(xfilter.out2p)={0.3*vdd} v(xfilter.out2n)={0.3*vdd}

* Port load
rload outp outn 10k $ port load
cloadp outp 0 1p $ port load
cloadn outn 0 1p $ port load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xfilter.out1p xfilter.out1n xfilter.out2p xfilter.out2n
save xfilter.inp1 xfilter.inn1 xfilter.inp2 xfilter.inn2 xfilter.inp3 xfilter.inn3

* Each op-amp's output over its error voltage at the tones and the products
* The error voltage is the inverting input less the non-inverting one, as in the model.
op
ac lin 4 0.8meg 1.4meg
let u1 = v(xfilter.out1p) - v(xfilter.out1n)
let u2 = v(xfilter.out2p) - v(xfilter.out2n)
let u3 = v(outp) - v(outn)
let e1 = v(xfilter.inn1) - v(xfilter.inp1)
let e2 = v(xfilter.inn2) - v(xfilter.inp2)
let e3 = v(xfilter.inn3) - v(xfilter.inp3)
let u1_re = real(u1)
let u1_im = imag(u1)
let e1_re = real(e1)
let e1_im = imag(e1)
let u2_re = real(u2)
let u2_im = imag(u2)
let e2_re = real(e2)
let e2_im = imag(e2)
let u3_re = real(u3)
let u3_im = imag(u3)
let e3_re = real(e3)
let e3_im = imag(e3)
wrdata opamp_distortion_ac.txt u1_re u1_im e1_re e1_im u2_re u2_im e2_re e2_im u3_re u3_im e3_re e3_im

* Tones, 2 us settling and a 5 us window, as the im3 bench
tran 2n 7u 2u 2n
linearize v(outp) v(outn) v(xfilter.out1p) v(xfilter.out1n) v(xfilter.out2p) v(xfilter.out2n) v(xfilter.inp1) v(xfilter.inn1) v(xfilter.inp2) v(xfilter.inn2) v(xfilter.inp3) v(xfilter.inn3)
let u1 = v(xfilter.out1p) - v(xfilter.out1n)
let u2 = v(xfilter.out2p) - v(xfilter.out2n)
let u3 = v(outp) - v(outn)
let e1 = v(xfilter.inn1) - v(xfilter.inp1)
let e2 = v(xfilter.inn2) - v(xfilter.inp2)
let e3 = v(xfilter.inn3) - v(xfilter.inp3)
wrdata opamp_distortion.txt u1 u2 u3 e1 e2 e3
.endc
.end
