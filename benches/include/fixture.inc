* Filter bench fixture
.include ../../spice/lpf_top.spice

* search logic runs in the first transient only
.param sar_cosim=1

* supply, with a ramp for the start-up bench
vsupply vdd 0 dc {vdd} pwl(0 {supply_initial} {supply_ramp} {vdd})

* bench currents and references
ibias vdd ibias dc 10u
vreference vref 0 dc 0.8

* clock through 50 ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/24e6 - 1n} {1/24e6})
rclock clock_source clk 50

* reset and start with real edges
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 2n} {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_time} 0 {start_time + 2n} {vdd} {start_time + 2n + 2/24e6} {vdd} {start_time + 4n + 2/24e6} 0)
rstart start_source start 1k

* differential input around the chip's vcm, 100 ohm a side
vsignal signal 0 dc 0 ac 1 sin(0 {tone_amplitude} 1meg 0 0 0)
vsignal2 signal2 signal dc 0 sin(0 {tone_amplitude} 1.2meg 0 0 0)
einput_p drive_p 0 vol='v(vcm) + 0.5 * v(signal2)'
einput_n drive_n 0 vol='v(vcm) - 0.5 * v(signal2)'
rsource_p drive_p inp 100
rsource_n drive_n inn 100

* chip
xdut inp inn outp outn vcm ibias vref clk rst_n start code0 code1 code2 code3 done vdd 0 lpf_top

* output load
rload outp outn 10k
cload_p outp 0 1p
cload_n outn 0 1p

* code and done loads of a pad-free receiver
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f
