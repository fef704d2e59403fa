Model bench, resistor and banks at one corner
* The script fills in the corner's header and the configured cells.
.include @header@
.include @netlist@

* Supply and vcm
.param vcm = {0.3*vdd}
vsupply vdd 0 dc {vdd}
vcm_source vcm_source 0 dc {vcm}
vss vss 0 0

* Unit resistor about vcm, 100 mV across it
vresistor_a resistor_a 0 dc {vcm + 0.05}
vresistor_b resistor_b 0 dc {vcm - 0.05}
xresistor resistor_a resistor_b vss unit_res

* Banks, top plates at vcm, bottom plates driven together
* Each top plate has its own source, whose current gives that bank's capacitance.
vbank_bottom bank_bottom 0 dc {vcm} ac 0
vtop_c13 top_c13 0 dc {vcm}
vtop_l2 top_l2 0 dc {vcm}
vtop_c2 top_c2 0 dc {vcm}
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
xbank_c13 top_c13 bank_bottom code0 code1 code2 code3 vss bank_c13
xbank_l2 top_l2 bank_bottom code0 code1 code2 code3 vss bank_l2
xbank_c2 top_c2 bank_bottom code0 code1 code2 code3 vss bank_c2

* Capacitors across integrator 2's virtual grounds, as the section draws them
vcross_bottom inn2 0 dc {vcm} ac 0
vcross_top inp2 0 dc {vcm}
@cross@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Unit resistor at the operating point
op
let resistor_ohm = 0.1 / abs(i(vresistor_a))
echo "block resistor_ohm $&resistor_ohm"
* keep vcm and the supply as variables, since every analysis makes a new plot
let level = v(vcm_source)
set vcm_level = $&level
let level = v(vdd)
set supply = $&level

* Banks and cross capacitors at 4 MHz
alter @vbank_bottom[acmag] = 1
alter @vcross_bottom[acmag] = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  ac lin 1 4meg 4meg
  let c13 = imag(i(vtop_c13)) / (2 * pi * 4e6)
  let l2 = imag(i(vtop_l2)) / (2 * pi * 4e6)
  let c2 = imag(i(vtop_c2)) / (2 * pi * 4e6)
  echo "bank c13 $code $&c13"
  echo "bank l2 $code $&l2"
  echo "bank c2 $code $&c2"
end
let cross = imag(i(vcross_top)) / (2 * pi * 4e6)
echo "block cross_farad $&cross"
.endc
.end
