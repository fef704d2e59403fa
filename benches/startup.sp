Start-up bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial=0 supply_ramp=5u reset_release=5.5u start_time=6u tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
* KLU solver and the usual truncation tolerance
* KLU factors the filter's 2,200 equations in a third of Sparse's time. ngspice drops trtol
* from 7 to 1 where XSPICE devices are present, which gives the search 45% more time points
* and changed no code or cutoff in 33 runs; xtrtol keeps 7.
.options klu xtrtol=7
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
