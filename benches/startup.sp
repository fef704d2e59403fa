Start-up bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial=0 supply_ramp=5u reset_release=5.5u start_time=6u tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc
.control
set num_threads=1
* 5 us ramp of supply, bias and reference from 0 V, then a search
set tune_stop = 10e-6
set tune_whole_window
set extra_saves = ( v(xdut.xlpf.out1p) v(xdut.xlpf.out1n) v(xdut.xlpf.out2p) v(xdut.xlpf.out2n) )
.endc
.include $ROOT/benches/include/tuning.control
.include $ROOT/benches/include/startup.control
.end
