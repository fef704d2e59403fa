Ladder section alone at a fixed code
.include $ROOT/spice/lpf3.spice

* Supplies and bias
vsupply vdd 0 {vdd}
ibench vdd ibias 10u
xbias ibias ib1 ib2 ib3 ib4 vdd 0 bias
xvcm vcm vdd 0 vcm_divider

* Comparator bias load
xcomparator_diode ib4 ib4 vdd vdd sg13_lv_pmos w=8u l=2u

* Code 7
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 0

* Input common mode of the bench's own, 0.30 of the supply plus a corner's offset
.param input_common_offset=0
vcommon input_common 0 {0.3*vdd + input_common_offset}

* Differential source, 100 ohm a side
vsourcep sourcep input_common dc 0 ac 0.5
vsourcen sourcen input_common dc 0 ac 0.5 180
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* Filter
xfilter inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd 0 lpf3

* Start the operating point at vcm
* With every node at vdd the op-amps' PMOS pairs are off and the filter holds its outputs
* high, which is also a solution of the operating point.
.nodeset v(vcm)={0.3*vdd} v(outp)={0.3*vdd} v(outn)={0.3*vdd}
.nodeset v(xfilter.out1p)={0.3*vdd} v(xfilter.out1n)={0.3*vdd}
.nodeset v(xfilter.out2p)={0.3*vdd} v(xfilter.out2n)={0.3*vdd}

* Bench load
rload outp outn 10k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save outp outn vdd
let vdd_level = 0

* Find the supply level for the code lines
op
let vdd_level = v(vdd)

* Sweep at code 7
ac dec 400 1k 40meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain find gain_db at=1k
let fc = 0
let target = dc_gain - 3
meas ac fc when gain_db=target fall=1
meas ac peak max gain_db from=1k to=3.6meg
meas ac stop max gain_db from=8meg to=20meg
let fc_mhz = fc/1e6
let dc_gain_db = dc_gain
let peaking_db = peak - dc_gain
let stopband_db = dc_gain - stop
if fc gt 0
  echo "fc_mhz = $&fc_mhz"
end
echo "dc_gain_db = $&dc_gain_db"
echo "peaking_db = $&peaking_db"
echo "stopband_db = $&stopband_db"

* Sweep at code 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
ac dec 400 1k 40meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain0 find gain_db at=1k
let fc0 = 0
let target0 = dc_gain0 - 3
meas ac fc0 when gain_db=target0 fall=1
let fc0_mhz = fc0/1e6
if fc0 gt 0
  echo "fc_code0_mhz = $&fc0_mhz"
end

* Sweep at code 15
alter vcode0 dc = $&vdd_level
alter vcode1 dc = $&vdd_level
alter vcode2 dc = $&vdd_level
alter vcode3 dc = $&vdd_level
ac dec 400 1k 40meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain15 find gain_db at=1k
let fc15 = 0
let target15 = dc_gain15 - 3
meas ac fc15 when gain_db=target15 fall=1
let fc15_mhz = fc15/1e6
if fc15 gt 0
  echo "fc_code15_mhz = $&fc15_mhz"
end
.endc
.end
