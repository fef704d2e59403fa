Model bench, Verilog-A model at every code
* The script fills in the fitted parameters and the corner's supply.
.model fitted lpf3_model @parameters@
.param vdd = @vdd@

* Supply and vcm
vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {0.3*vdd}

* Code lines, set by the control section
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0

* Differential source, 100 ohm a side
vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180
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
  wrdata model_code{$code}.txt gain
end
.endc
.end
