Model bench, transistor filter at every code
* The script fills in the corner's header and the configured cells.
.include @header@
.include @netlist@
.include @root@/spice/lpf3.spice

* Supplies and bias
vsupply vdd 0 dc {vdd}
ibench vdd ibias 10u $ bench current of the ibias port
xbias ibias ib1 ib2 ib3 ib4 vdd 0 bias
xvcm vcm vdd 0 vcm_divider

* Comparator bias load
xcomparator_diode ib4 ib4 vdd vdd sg13_lv_pmos w=8u l=2u $ the tuner's comparator input as the bias mirror sees it

* Code lines, set by the control section
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* Input common mode of the bench's own, 0.30 of the supply
vcommon input_common 0 dc {0.3*vdd}

* Differential source, 100 ohm a side
vsourcep sourcep input_common dc 0 ac 0.5
vsourcen sourcen input_common dc 0 ac 0.5 180
rsourcep sourcep inp 100 $ port impedance of the driving stage
rsourcen sourcen inn 100 $ port impedance of the driving stage

* Filter
xfilter inp inn outp outn vcm ib1 ib2 ib3 code0 code1 code2 code3 vdd 0 lpf3

* Start the operating point at vcm
* With every node at vdd the op-amps' PMOS pairs are off and the filter holds its outputs
* high, which is also a solution of the operating point.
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
save outp outn vdd

* keep the supply as a variable, since every analysis makes a new plot
op
let level = v(vdd)
set supply = $&level

* Response at every code
foreach code @codes@
  * set each code line from the code's bits
  let remainder = $code
  foreach bit 3 2 1 0
    let weight = 2 ^ $bit
    let level = 0
    if remainder ge weight
      let level = $supply
      let remainder = remainder - weight
    end
    alter vcode{$bit} dc = $&level
  end
  ac dec 100 100k 30meg
  let gain = db(v(outp) - v(outn))
  wrdata transistor_code{$code}.txt gain
  echo "ran code $code"
end
.endc
.end
