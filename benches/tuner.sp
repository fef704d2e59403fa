Tuning loop alone
* Supplies and references
* vref comes through the port's 100 ohm, which a run may change to read its effect
.param reference_resistance=100
vsupply vdd 0 {vdd}
vreference vref_source 0 0.8
rreference vref_source vref {reference_resistance}

* Reference clock, 24 MHz through 50 ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 19.83n 41.667n)
rclock clock_source clk 50

* Reset and start through 1 kohm
vreset reset_source 0 pwl(0 0 100n 0 102n {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 300n 0 302n {vdd} 500n {vdd} 502n 0)
rstart start_source start 1k

* Bias current through a mirror, 10 uA out of ib
ibias vdd bias_diode 10u
xbiasdiode bias_diode bias_diode 0 0 sg13_lv_nmos w=4u l=2u
xbiasmirror ib bias_diode 0 0 sg13_lv_nmos w=4u l=2u

* Tuning loop with its loads
xtuner vref clk rst_n start code0 code1 code2 code3 done ib vdd 0 tuner
ccode0 code0 0 200f
ccode1 code1 0 200f
ccode2 code2 0 200f
ccode3 code3 0 200f
cdone done 0 20f

.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param sar_cosim=1
.include $ROOT/spice/tuner.spice

.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(start) v(xtuner.vc) v(xtuner.vth) v(xtuner.latch_gate) i(vsupply)
tran 0.5n 2.9u

* Tuning search
let supply = @vsupply[dc]
let half = supply / 2
let period = 1 / 24e6
meas tran t_start when v(start) = half rise=1
let t_done = -1
meas tran t_done when v(done) = half rise=1
let limit = t_start + 60 * period
if t_done lt t_start
  echo "error: done never rose"
  quit 1
end
if t_done gt limit
  echo "error: done rose after 60 reference periods"
  quit 1
end

* Read the held code
let t_read = t_done + 40n
meas tran bit0 find v(code0) at=t_read
meas tran bit1 find v(code1) at=t_read
meas tran bit2 find v(code2) at=t_read
meas tran bit3 find v(code3) at=t_read
let low = 0.1 * supply
let high = 0.9 * supply
let bits = vector(4)
let bits[0] = bit0
let bits[1] = bit1
let bits[2] = bit2
let bits[3] = bit3
let railed = 0
let k = 0
while k lt 4
  if bits[k] lt low
    let railed = railed + 1
  end
  if bits[k] gt high
    let railed = railed + 1
  end
  let k = k + 1
end
if railed lt 4
  echo "error: a code bit is not at a rail"
  quit 1
end
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let t_done_ns = (t_done - t_start) * 1e9

* Margin of the last decision
meas tran vc_last find v(xtuner.vc) when v(xtuner.latch_gate) = half rise=4
meas tran vth_last find v(xtuner.vth) when v(xtuner.latch_gate) = half rise=4
let margin_last_mv = (vc_last - vth_last) * 1000

* Supply current during and after the search
meas tran idd_search avg i(vsupply) from=t_start to=t_done
meas tran idd_idle avg i(vsupply) from=t_read to=2.9u
let idd_search_ua = -idd_search * 1e6
let idd_idle_ua = -idd_idle * 1e6

echo "code = $&code"
echo "t_done_ns = $&t_done_ns"
let vc_last_mv = vc_last * 1000
let vth_last_mv = vth_last * 1000
echo "vc_last_mv = $&vc_last_mv"
echo "vth_last_mv = $&vth_last_mv"
echo "margin_last_mv = $&margin_last_mv"
echo "idd_search_ua = $&idd_search_ua"
echo "idd_idle_ua = $&idd_idle_ua"

.endc
.end
