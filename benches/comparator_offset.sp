Comparator input offset
* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 0.8
ibias vdd bias_diode 10u
xbiasdiode bias_diode bias_diode 0 0 sg13_lv_nmos w=4u l=2u
xbiasmirror ib bias_diode 0 0 sg13_lv_nmos w=4u l=2u

* Threshold on the inverting input, a slow ramp on the other
* The ramp moves 0.083 mV a decision, so each cycle sees a settled preamplifier
xthreshold vref vth 0 threshold
vramp inp 0 pwl(0 0.496 8u 0.504)
cinput inp 0 7p

* Latch clock, 12 MHz with 100 ps edges from a kit buffer
vclock clock_source 0 pulse(0 {vdd} 40n 100p 100p 41.5n 83.333n)
xclockdrive latch clock_source vdd 0 sg13g2_buf_1
xcomparator inp vth latch decision ib vdd 0 comparator
cload decision 0 5f

.control
set num_threads=1
save v(inp) v(vth) v(decision) v(latch)
tran 0.5n 8u
let supply = @vsupply[dc]
let half = supply / 2

* Find the first high decision
let t_flip = -1
meas tran t_flip when v(decision) = half rise=1
if t_flip lt 0
  echo "error: the decision never rose"
  quit 1
end
meas tran vin_flip find v(inp) at=t_flip
let t_before = t_flip - 5n
meas tran vth_flip find v(vth) at=t_before
let offset_mv = (vin_flip - vth_flip) * 1000
echo "offset_mv = $&offset_mv"

* Check that it stays high once the ramp has passed
let t_check = t_flip + 500n
meas tran decision_after find v(decision) at=t_check
let stays = decision_after gt half
echo "stays_high = $&stays"
.endc
.end
