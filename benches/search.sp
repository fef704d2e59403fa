Search transient bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.control
set num_threads=1
* replica, threshold, latch and trial code of the tuner
set extra_saves = ( v(xdut.xtuner.vc) v(xdut.xtuner.vth) v(xdut.xtuner.latch_gate) v(xdut.xtuner.decision) v(xdut.xtuner.trial0_a) v(xdut.xtuner.trial1_a) v(xdut.xtuner.trial2_a) v(xdut.xtuner.trial3_a) )
.endc
.include $ROOT/benches/include/tuning.control
.control
* write the search waveforms
setplot tran1
let replica = v(xdut.xtuner.vc)
let threshold = v(xdut.xtuner.vth)
let latch = v(xdut.xtuner.latch_gate)
let decision = v(xdut.xtuner.decision)
let trial0 = v(xdut.xtuner.trial0_a)
let trial1 = v(xdut.xtuner.trial1_a)
let trial2 = v(xdut.xtuner.trial2_a)
let trial3 = v(xdut.xtuner.trial3_a)
let done_level = v(done)
set wr_singlescale
set wr_vecnames
wrdata search.txt replica threshold latch decision trial0 trial1 trial2 trial3 done_level
.endc
.end
