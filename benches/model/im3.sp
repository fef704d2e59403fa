Model bench, two-tone intermodulation of the Verilog-A model
* The script fills in the fitted parameters, the corner's supply, the code and the tone.
.model fitted lpf3_model @parameters@
.param vdd = @vdd@ tone_amplitude = @amplitude@

* Supply and vcm
vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {0.3*vdd}

* Code lines at the held code
vcode0 code0 0 dc @code0@
vcode1 code1 0 dc @code1@
vcode2 code2 0 dc @code2@
vcode3 code3 0 dc @code3@

* Tones of 1 and 1.2 MHz, each of tone_amplitude peak differential, 100 ohm a side
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 1meg 0 0 0)
vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 1.2meg 0 0 0)
einputp sourcep vcm tone2 0 0.5
einputn sourcen vcm tone2 0 -0.5
rsourcep sourcep inp 100 $ port impedance of the driving stage
rsourcen sourcen inn 100 $ port impedance of the driving stage

* Filter
nfilter inp inn outp outn vcm code0 code1 code2 code3 vdd 0 fitted

* Port load
rload outp outn 10k $ port load
cloadp outp 0 1p $ port load
cloadn outn 0 1p $ port load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 2 us settling and a 5 us window, as the transistor bench
tran 0.2n 7u 0 0.2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata im3_@name@.txt vout
.endc
.end
