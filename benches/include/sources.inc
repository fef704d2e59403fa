* Filter bench sources
* Supply, bias, reference, clock, controls and input of a filter bench. fixture.inc and
* cascade_fixture.inc place the chip after these and load.inc after the chip.

* search logic runs in the first transient only
.param sar_cosim=1

* supply, with a ramp for the start-up bench
vsupply vdd 0 dc {vdd} pwl(0 {supply_initial} {supply_ramp} {vdd})

* bench defaults
* A corner's params come after these and win. A deck that sets one includes this file first.
.param input_common_offset=0 reference_resistance=100
.param input_common_pull=0 input_common_release=1n

* bias current, ramped with the supply
* A full 10 uA into a dead supply would bias the mirror before the rails exist
ibias vdd ibias dc 10u pwl(0 {10u * supply_initial / vdd} {supply_ramp} 10u)

* reference through the port impedance, ramped with the supply
vreference vref_source 0 dc 0.8 pwl(0 {0.8 * supply_initial / vdd} {supply_ramp} 0.8)
rreference vref_source vref {reference_resistance}

* clock through 50 ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/24e6 - 1n} {1/24e6})
rclock clock_source clk 50

* reset and start with real edges
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 2n} {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_time} 0 {start_time + 2n} {vdd} {start_time + 2n + 2/24e6} {vdd} {start_time + 4n + 2/24e6} 0)
rstart start_source start 1k

* input common mode of the bench's own
* 0.30 of the bench supply plus a corner's offset, never the chip's vcm node.
* input_common_pull adds that share of the supply until input_common_release.
vpull input_pull 0 dc 0 pwl(0 {input_common_pull} {input_common_release} {input_common_pull} {input_common_release + 100n} 0)
ecommon input_common 0 vol='(0.3 + v(input_pull)) * v(vdd) + input_common_offset'

* differential input, 100 ohm a side
vsignal signal 0 dc 0 ac 1 sin(0 {tone_amplitude} 1meg 0 0 0)
vsignal2 signal2 signal dc 0 sin(0 {tone_amplitude} 1.2meg 0 0 0)
einput_p drive_p 0 vol='v(input_common) + 0.5 * v(signal2)'
einput_n drive_n 0 vol='v(input_common) - 0.5 * v(signal2)'
rsource_p drive_p inp 100
rsource_n drive_n inn 100
