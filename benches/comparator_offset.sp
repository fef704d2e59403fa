Comparator input offset
* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 0.8
ibias vdd bias_diode 10u
xbiasdiode bias_diode bias_diode 0 0 sg13_lv_nmos w=4u l=2u
xbiasmirror ib bias_diode 0 0 sg13_lv_nmos w=4u l=2u

* Threshold on the inverting input, a slow ramp on the other
* The ramp rises 8 mV in 4 us, 0.167 mV a decision at 12 MHz, 6% of the 3 mV limit
xthreshold vref vth 0 threshold
* Drive the ramp stiffly; in the tuner the latch's kick lands on the replica node
* after the decision is taken, and a soft source here would carry it into the next one
vramp inp 0 pwl(0 0.496 4u 0.504)

* Latch clock, 12 MHz with 100 ps edges from a kit buffer
vclock clock_source 0 pulse(0 {vdd} 40n 100p 100p 41.5n 83.333n)
xclockdrive latch clock_source vdd 0 sg13g2_buf_1
xcomparator inp vth latch decision ib vdd 0 comparator
cload decision 0 5f

.control
set num_threads=1
save v(inp) v(vth) v(decision) v(latch)
tran 2n 4u
let supply = @vsupply[dc]
let half = supply / 2
let period = 83.333n
let stop = 4u
let slope = 8m / stop

* First latch edge
let t_first = -1
meas tran t_first when v(latch) = half rise=1
if t_first lt 0
  echo "error: the latch clock never rose"
  quit 1
end

* Check that the decision starts low, two decisions into the ramp
let t_early = t_first + 1.5 * period
meas tran decision_early find v(decision) at=t_early
if decision_early gt 0.1 * supply
  echo "error: the decision was not low at the start of the ramp"
  quit 1
end

* First and last rise of the decision
* Near the threshold a decision may go high and back once or twice, as the latch's
* memory of the last decision is about one ramp step, so the offset is taken in the
* middle of that band and the band must stay narrow.
let t_rise = -1
meas tran t_rise when v(decision) = half rise=1 td=t_early
if t_rise lt 0
  echo "error: the decision never rose"
  quit 1
end
meas tran t_last when v(decision) = half rise=last
if t_last gt stop - 6 * period
  echo "error: the decision rose too near the end of the ramp"
  quit 1
end

* Check that it stays high from the last rise to the end
let t_hold = t_last + 2n
meas tran decision_least min v(decision) from=t_hold to=stop
if decision_least lt 0.9 * supply
  echo "error: the decision did not stay high"
  quit 1
end

* Latch edges that took the first high and the last high-going decision
let t_edge = -1
let t_search = t_rise - period
meas tran t_edge when v(latch) = half rise=1 td=t_search
let t_final = -1
let t_search = t_last - period
meas tran t_final when v(latch) = half rise=1 td=t_search
if t_edge lt 0 or t_final lt 0
  echo "error: no latch edge before the decision"
  quit 1
end
let delay = t_last - t_final
if delay gt period / 2 or t_rise - t_edge gt period / 2
  echo "error: the decision came after the latch phase"
  quit 1
end

* Input difference at the first high decision and the last low one, just ahead of the kick
let t_high = t_edge - 1n
let t_low = t_final - period - 1n
meas tran inp_high find v(inp) at=t_high
meas tran vth_high find v(vth) at=t_high
meas tran inp_low find v(inp) at=t_low
meas tran vth_low find v(vth) at=t_low
let difference_high = (inp_high - vth_high) * 1000
let difference_low = (inp_low - vth_low) * 1000

* One ramp step, and the band where the decision was not yet settled
let step_mv = (slope * period) * 1000
let band_mv = difference_low - difference_high + step_mv
if band_mv gt 1
  echo "error: the decision went high and low over more than 1 mV of input"
  quit 1
end

* Offset in the middle of the band
let offset_mv = (difference_high + difference_low) / 2
let decision_ns = delay * 1e9
echo "offset_mv = $&offset_mv"
echo "band_mv = $&band_mv"
echo "decision_ns = $&decision_ns"
.endc
.end
