Filter op-amp gain at its bias, for the ladder fit

* The fixture's bias_current sets each op-amp's ib; run with --at bias_current=8u,10u.
.include $ROOT/benches/include/opamp_fixture.inc

* input capacitance of a third op-amp
* Its outputs feed back through 1 H for DC alone, so at 4 MHz it runs open loop into a
* load like the noise fixture's, and each input takes half of a differential drive.
vddc vddc 0 {vdd}
ibiasc ibc vss dc {bias_current}
xinput cinp cinn coutp coutn vref csense csense ibc vddc vss opamp
lcinp coutp cinn 1
lcinn coutn cinp 1
vcdrivep cdrivep 0 dc 0 ac 0.5
vcdriven cdriven 0 dc 0 ac 0.5 180
ccdrivep cdrivep cinp 1
ccdriven cdriven cinn 1
rcloadp coutp vground 1.667k
rcloadn coutn vground 1.667k
ccloadp coutp 0 2.3p
ccloadn coutn 0 2.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current at the operating point
op
let idd_ma = -i(vdda) * 1000
echo "idd_ma = $&idd_ma"

* loaded gain in place, output over input
alter @vsa[acmag] = 0.5
alter @vsb[acmag] = 0.5
alter @vsb[acphase] = 180
ac dec 20 10k 200meg
let gain_re = real((v(oap) - v(oan)) / (v(inp) - v(inn)))
let gain_im = imag((v(oap) - v(oan)) / (v(inp) - v(inn)))
wrdata opamp_gain.txt gain_re gain_im
alter @vsa[acmag] = 0
alter @vsb[acmag] = 0

* input capacitance at 4 MHz, each input to AC ground
ac lin 1 4meg 4meg
let admittance = -i(vcdrivep) / v(cinp)
let input_ff = imag(admittance) / (2 * pi * 4e6) * 1e15
echo "input_ff = $&input_ff"
.endc
.end
